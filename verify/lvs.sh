#!/bin/sh
# verify/lvs.sh -- netgen LVS of one cell: extracted layout against the schematic.
#
#   verify/lvs.sh CELL [DIR]
# DIR (default build/lvs) holds the extracted netlist and gets the outputs.
# Needs DIR/CELL.spice (verify/extract.tcl). Writes build/lvs/CELL.ref.spice
# (verify/lvs_ref.tcl) and the report build/lvs/CELL.lvs.txt. Prints
#   LVS <cell> PASS|FAIL devices <layout>/<schematic> nets <layout>/<schematic> time <s>
# PASS only if the report says "Final result: Circuits match uniquely." and has no
# "Property errors were found"; exit 0 on PASS, 1 otherwise (netgen itself always exits 0).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cell=${1:?usage: lvs.sh CELL}
: "${PDK_ROOT:=/opt/pdk}"
out=${2:-$root/build/lvs}
lay=$out/$cell.spice
ref=$out/$cell.ref.spice
report=$out/$cell.lvs.txt
log=$out/$cell.netgen.log
[ -f "$lay" ] || { echo "LVS $cell FAIL: no extracted netlist $lay (run verify/extract.tcl)"; exit 1; }
t0=$(date +%s.%N)
tclsh "$root/verify/lvs_ref.tcl" "$cell" "$ref" || { echo "LVS $cell FAIL: cannot write $ref"; exit 1; }
rm -f "$report"
netgen -batch lvs "$lay $cell" "$ref $cell" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$report" >"$log" 2>&1
dt=$(echo "$(date +%s.%N) - $t0" | bc)
[ -f "$report" ] || { echo "LVS $cell FAIL: netgen wrote no report (log $log)"; exit 1; }
# the top cell's summary lines: "Number of devices: N   |Number of devices: M" (after merging)
dev=$(grep 'Number of devices:' "$report" | tail -1 | sed 's/Number of devices: *\([0-9]*\) *|Number of devices: *\([0-9]*\).*/\1\/\2/')
net=$(grep 'Number of nets:' "$report" | tail -1 | sed 's/Number of nets: *\([0-9]*\) *|Number of nets: *\([0-9]*\).*/\1\/\2/')
if grep -q 'Final result: Circuits match uniquely\.' "$report" && \
   ! grep -q 'Property errors were found' "$report"; then
    st=PASS
else
    st=FAIL
    grep -m1 'Final result' "$report" | sed 's/^/  /'
    if grep -q 'Property errors were found' "$report"; then
        echo "  Property errors were found:"
        grep -A6 'with property errors' "$report" | grep -v 'with property errors' | grep . | head -6 | sed 's/^/    /'
    fi
fi
printf 'LVS %s %s devices %s nets %s time %.1f s (report %s)\n' "$cell" "$st" "${dev:-?}" "${net:-?}" "$dt" "$report"
[ "$st" = PASS ]
