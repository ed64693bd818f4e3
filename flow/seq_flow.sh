#!/usr/bin/env bash
#------------------------------------------------------------------------------
# seq_flow.sh   Sequencer through the stock OpenROAD flow, timed
#------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$root/build/seq_flow
variant=base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$run/results/ihp-sg13g2/ilorcn_seq/$variant
logs=$run/logs/ihp-sg13g2/ilorcn_seq/$variant

fail() { echo "error: $*" >&2; exit 1; }

# flow, from a clean run folder
# TMPDIR is short because Yosys's abc can hang under a long one.
rm -rf "$run"
mkdir -p "$run"
( cd "$run" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=$variant \
    NUM_CORES=2 finish ) > "$run/flow.log" 2>&1 \
  || fail "the flow failed (build/seq_flow/flow.log)"
for f in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$f" ] || fail "no $f in $results"
done
grep -Eq '^ *sg13g2_and2_1 +u_cg ' "$results/6_final.v" \
  || fail "the clock gate u_cg is no longer sg13g2_and2_1 in 6_final.v"

# routing violations, from the detailed router's log
drc_lines=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log") \
  || fail "no violation count in $logs/5_2_route.log"
route_violations=$(echo "$drc_lines" | tail -1 | sed -E 's/.*Number of violations = ([0-9]+).*/\1/')

# timing, one corner loaded at a time
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQ_LIB=$lib SEQ_NETLIST=$results/6_final.v SEQ_SPEF=$results/6_final.spef \
  SEQ_SDC=$root/flow/ilorcn_seq.sdc SEQ_REPORT=$run/timing_$corner.rpt \
    sta -no_splash -exit "$root/flow/seq_sta.tcl" > "$run/sta_$corner.log" 2>&1 \
    || fail "sta failed at the $corner corner (build/seq_flow/sta_$corner.log)"
  setup[$corner]=$(sed -nE 's/^setup_slack = (-?[0-9]+\.[0-9]+)$/\1/p' "$run/sta_$corner.log")
  hold[$corner]=$(sed -nE 's/^hold_slack = (-?[0-9]+\.[0-9]+)$/\1/p' "$run/sta_$corner.log")
  [ -n "${setup[$corner]}" ] || fail "no setup slack at the $corner corner"
  [ -n "${hold[$corner]}" ] || fail "no hold slack at the $corner corner"
done

# figures
min() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b ? a : b) }'; }
echo "setup_slack_ns = $(min "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(min "${hold[slow]}" "${hold[fast]}")"
echo "route_violations = $route_violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
