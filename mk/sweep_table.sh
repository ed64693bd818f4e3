#!/usr/bin/env bash
#------------------------------------------------------------------------------
# sweep_table.sh   Table of figures from a signoff sweep
#------------------------------------------------------------------------------
# Usage: mk/sweep_table.sh RUNDIR CORNER PARAM NPOINTS NAME...
set -euo pipefail
dir=$1 corner=$2 param=$3 npoints=$4; shift 4
shopt -s nullglob

# point folders
points=("$dir/${corner}_${param}_"*)
if [ "${#points[@]}" -ne "$npoints" ]; then
  echo "error: ${#points[@]} point folders for $corner in $dir, expected $npoints" >&2; exit 1
fi

# the run: commit, date of the first point, netlist of the drawn cells
netlist=schematic
grep -q ', extracted by the project' "${points[0]}/cells.spice" 2>/dev/null && netlist=extracted
echo "run $corner commit $(git rev-parse --short HEAD) date $(date -u -r "${points[0]}/run.log" +%F) netlist $netlist"

# one row a point
echo "corner $param $*"
for d in "${points[@]}"; do
  v=${d##*_${param}_}
  line="$corner $v"
  for name in "$@"; do
    # The last match is taken, so a figure in post.log overrides the one in run.log.
    logs=("$d/run.log"); [ -f "$d/post.log" ] && logs+=("$d/post.log")
    x=$(cat "${logs[@]}" | sed -n "s/^$name = \([-+0-9.eE]*\)\$/\1/p" | tail -1)
    if [ -z "$x" ]; then echo "error: no $name in $d" >&2; exit 1; fi
    line="$line $x"
  done
  echo "$line"
done | sort -k2,2g
