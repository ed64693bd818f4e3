#!/usr/bin/env bash
#------------------------------------------------------------------------------
# model_case.sh   Model run on its known-answer case and garbled copies
#------------------------------------------------------------------------------
# Usage: mk/model_case.sh RUN.vvp CASE.params CASE.expect OUTDIR
set -uo pipefail
vvp_image=$1 case_file=$2 expect_file=$3 out=$4
VVP=${VVP:-vvp}
mkdir -p "$out"

# known-answer case
if ! $VVP -n "$vvp_image" +params="$case_file" > "$out/case.log" 2>&1; then
  echo "error: the model run failed on $case_file, see $out/case.log"
  exit 1
fi
failed=0
while read -r name value tol; do
  [[ -z "$name" || "$name" == \#* ]] && continue
  got=$(sed -n "s/^$name = \([-+0-9.eE]*\)\$/\1/p" "$out/case.log")
  if [ "$(printf '%s\n' "$got" | grep -c .)" -ne 1 ]; then
    echo "FAIL: $name not printed exactly once"; failed=$((failed + 1)); continue
  fi
  if awk -v g="$got" -v v="$value" -v t="$tol" 'BEGIN { d = g - v; exit !(d <= t && -d <= t) }'; then
    echo "pass: $name = $got, want $value +- $tol"
  else
    echo "FAIL: $name = $got, want $value +- $tol"; failed=$((failed + 1))
  fi
done < "$expect_file"

# garbled copies: each must end the run with a non-zero status and no figure
garble() {
  local what=$1 script=$2 copy="$out/garbled.params"
  sed "$script" "$case_file" > "$copy"
  if $VVP -n "$vvp_image" +params="$copy" > "$out/garbled.log" 2>&1; then
    echo "FAIL: $what accepted"; failed=$((failed + 1))
  elif grep -qE '^[a-z0-9_]+ = ' "$out/garbled.log"; then
    echo "FAIL: $what printed figures"; failed=$((failed + 1))
  else
    echo "pass: $what rejected ($(grep -m1 -o 'FATAL.*' "$out/garbled.log"))"
  fi
}
garble "a missing name"   '/^a_mix_a /d'
garble "a repeated name"  '/^h_in /p'
garble "an unknown name"  '$a g_m_s = 1e-3'
garble "a garbled name"   's/^z_mix15_ohm /z_mix15_0hm /'
garble "a garbled value"  's/^a_lna_v .*/a_lna_v = 2.O/'
garble "a line without =" 's/^temp_c *=/temp_c /'
garble "a garbled seed"   's/^seed .*/seed = 1.5/'

echo "model case: $failed failed"
[ "$failed" -eq 0 ]
