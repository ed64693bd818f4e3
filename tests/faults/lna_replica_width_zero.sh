#!/usr/bin/env bash
#------------------------------------------------------------------------------
# lna_replica_width_zero.sh   Build step of the planted replica-width fault
#------------------------------------------------------------------------------
# Deliberate test bug: run only by the sign-off's fault check, on a copy of the project.
# Writes the planted replica width (60u) into the extracted core, where the LNA's IBN and VBN
# are the inner nets ibn and vbn; fails unless exactly one device line changes.
set -euo pipefail
netlist=build/pex/ilorcn_core.spice
[ -f "$netlist" ] || { echo "error: no $netlist (make pex)" >&2; exit 1; }

pattern='^\(X[0-9A-Za-z_]* ibn vbn VSS VSS sg13_lv_nmos w=\)6e-06 '
count=$(grep -c "$(echo "$pattern" | sed 's/\\(//; s/\\)//')" "$netlist" || true)
[ "$count" -eq 1 ] || { echo "error: $count replica lines in $netlist, expected 1" >&2; exit 1; }
sed -i "s/$pattern/\16e-05 /" "$netlist"
grep -q 'ibn vbn VSS VSS sg13_lv_nmos w=6e-05 ' "$netlist" || { echo "error: the replica width was not written" >&2; exit 1; }
