#!/usr/bin/env bash
#------------------------------------------------------------------------------
# model.sh   Block runs of the model bench, then the model
#------------------------------------------------------------------------------
# The command of the sign-off bench model, started in the repository root with SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD set. Exits non-zero when a run
# fails, reports an error or a failed measure, or leaves a figure out.
set -euo pipefail
root=$PWD
python=${PYTHON:-python3}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
image=$root/build/model/ilorcn_model_run.vvp
cd "$SIGNOFF_DIR"

fail() { echo "error: $*" >&2; exit 1; }

# deck NAME SOURCE [SED]: the corner's models, the leaf cells, the kit cells, then the deck
deck() {
  { cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    echo ".include $kit"
    sed -e "s#\$ROOT#$root#g" -e "s#\.\./cells/#$root/cells/#g" ${3:+-e "$3"} "$root/$2"; } > "$1.cir"
}

# check NAME STATUS: ngspice's exit status, and its log must hold no error and no failed measure
check() {
  [ "$2" -eq 0 ] || fail "ngspice exited with $2 ($1.log)"
  ! grep -Eq '^Error|failed!' "$1.log" || fail "ngspice reported an error or a failed measure ($1.log)"
}

# run NAME: ngspice in batch, checked
run() {
  local status=0
  ngspice -b "$1.cir" > "$1.log" 2>&1 || status=$?
  check "$1" "$status"
}

# figures NAME COMMAND...: a measurement's figures into NAME.txt (the last step prints them all)
figures() {
  local name=$1; shift
  "$@" > "$name.txt" || fail "$name: the measurement failed"
}

# whole-macro runs: the conv bench's deck (conversion gain at 5 MHz), the nf bench's (the NF
# estimate) and the wakeup bench's (wake-up delay; ngspice leaves $ROOT unresolved in an included
# file, so the sequencer's d_cosim wrapper is copied here with the root filled in). They need
# nothing from the block runs, so they run beside them, one ngspice each.
deck conv benches/conv.sp
grep -q '^\.param vrf=6\.3246m ' conv.cir || fail "the gain run's tone is not the -40 dBm one"
deck nf benches/nf.sp
sed "s#\$ROOT#$root#g" "$root/cells/ilorcn_seq_cosim.spice" > seq_cosim.spice
deck wakeup benches/wakeup.sp "s#^\.include .*/ilorcn_seq_cosim\.spice\$#.include seq_cosim.spice#"
grep -q '^\.include seq_cosim\.spice$' wakeup.cir || fail "the wake-up deck does not include the sequencer's copy"
# Each background job is the ngspice process itself, so that a failure of the block runs below
# stops them too.
declare -A pids
trap 'kill "${pids[@]}" 2>/dev/null || true' EXIT
for name in conv nf wakeup; do
  ngspice -b "$name.cir" > "$name.log" 2>&1 &
  pids[$name]=$!
done

# LNA stage
deck model_lna benches/model_lna.sp
run model_lna
figures lna $python "$root/meas/ilorcn_model.py" lna --ac model_lna_ac.dat --noise model_lna_noise.dat \
  --tran model_lna.dat --tones 5.49e9 5.51e9
gn=$(sed -n 's/^g_n_s = //p' lna.txt)
[ -n "$gn" ] || fail "no g_n_s in lna.txt"

# mixer stage, driven as the LNA drives it
deck model_mixer benches/model_mixer.sp "s#^\.param prf=-30 df=5e6 gn=0\$#.param prf=-30 df=5e6 gn=$gn#"
grep -q "gn=$gn\$" model_mixer.cir || fail "the mixer deck's gn was not set"
run model_mixer

# the whole-macro runs' figures
for name in conv nf wakeup; do
  status=0
  wait "${pids[$name]}" || status=$?
  check "$name" "$status"
done
figures gain $python "$root/meas/ilorcn_meas.py" gain conv.dat --start 100e-9 --length 200e-9 \
  --tone gain_db 5.500e9 5e6
figures nf $python "$root/meas/ilorcn_meas.py" nf --ac-rf nf_ac_rf.dat --noise-rf nf_noise_rf.dat \
  --noise-if nf_noise_if.dat --z-if nf_z_if.dat --lo 5.495e9 --if 5e6 --main-if 5e6
figures wake $python "$root/meas/ilorcn_meas.py" wake wakeup.dat --vdd "$SIGNOFF_VDD"

# block parameters, then the model
figures blocks $python "$root/meas/ilorcn_model.py" params --lna lna.txt --mixer model_mixer.dat \
  --gain gain.txt --conv conv.dat --emf-dbm -40 --nf nf.txt --wake wake.txt --lo 5.495e9 --out model_params.txt
[ -x "$(command -v vvp)" ] || fail "no vvp"
[ -f "$image" ] || fail "no model image $image (make model)"
vvp -n "$image" +params=model_params.txt > model_run.log 2>&1 || fail "the model run failed (model_run.log)"
$python "$root/meas/ilorcn_model.py" agree --blocks blocks.txt --model model_run.log || fail "the model figures are incomplete"
