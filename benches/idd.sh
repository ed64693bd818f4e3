#!/usr/bin/env bash
#------------------------------------------------------------------------------
# idd.sh   Runs the active-current deck and its two parts
#------------------------------------------------------------------------------
# The command of the sign-off bench idd, started in the repository root with SIGNOFF_DIR,
# SIGNOFF_HEADER and SIGNOFF_NETLIST set. Prints the decks' figures; exits non-zero when ngspice
# fails, reports an error or a failed measure, or prints no idd_ma.
set -euo pipefail
root=$PWD
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
cd "$SIGNOFF_DIR"

# parts: the corner's models, the leaf cells, the kit cells, then the part's deck
for part in idd_seq idd_analog; do
  { cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    echo ".include $kit"
    sed "s#\$ROOT#$root#g" "$root/benches/$part.sp"; } > "$part.cir"
done

# one run: idd.sp sources both parts and adds them
cp "$root/benches/idd.sp" idd.sp
status=0
ngspice -b idd.sp > idd.log 2>&1 || status=$?
grep -E '^[a-z_0-9]+ = ' idd.log || true
if [ "$status" -ne 0 ]; then
  grep -E '^error' idd.log >&2 || true
  echo "error: ngspice exited with $status (idd.log)" >&2; exit 1
fi
if grep -Eq '^Error|failed!' idd.log; then
  echo "error: ngspice reported an error or a failed measure (idd.log)" >&2; exit 1
fi
grep -Eq '^idd_ma = [-+0-9.eE]+$' idd.log || { echo "error: no idd_ma in idd.log" >&2; exit 1; }
