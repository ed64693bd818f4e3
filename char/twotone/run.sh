#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh   One two-tone run on the netlist that signoff supplies
#------------------------------------------------------------------------------
# The command of the benches in char/twotone.toml: run.sh BENCH (lna, mixer, macro or gain).
# The channel currents are device internals, which extraction renames, so the deck's probes
# are filled in from the very netlist of the run (meas/ilorcn_twotone.py deck).
set -euo pipefail
bench=$1
shift
root=$PWD
python=${PYTHON:-python3}
meas=$root/meas/ilorcn_twotone.py
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
cd "$SIGNOFF_DIR"

fail() { echo "error: $*" >&2; exit 1; }

# deck
$python "$meas" deck "$bench" "$root/char/twotone/$bench.sp" --header "$SIGNOFF_HEADER" \
  --netlist "$SIGNOFF_NETLIST" --kit "$kit" --root "$root" > "twotone_$bench.cir" || fail "no deck"

# simulation
status=0
ngspice -b "twotone_$bench.cir" > "twotone_$bench.log" 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with $status (twotone_$bench.log)"
! grep -Eq '^Error|failed!' "twotone_$bench.log" || fail "ngspice reported an error (twotone_$bench.log)"
grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' "twotone_$bench.log" || true

# figures
$python "$meas" point "$bench" "twotone_$bench.dat" "$@" || fail "the measurement failed"
