#!/bin/sh
# verify/drc_klayout.sh -- KLayout DRC (the kit's sky130A_mr.drc deck) of one cell's GDS.
#
#   verify/drc_klayout.sh CELL [GDS]
# GDS defaults to build/layout/CELL.gds; report build/drc/CELL.klayout.lyrdb.
# Runs FEOL, BEOL and off-grid checks (every check is off unless switched on).
# Threads: $DRC_THREADS (default 2). Prints
#   DRC-KLAYOUT <cell> PASS|FAIL errors <n> time <s>
# and the rule names with counts; exit 0 on PASS, 1 otherwise.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cell=${1:?usage: drc_klayout.sh CELL [GDS]}
gds=${2:-$root/build/layout/$cell.gds}
: "${PDK_ROOT:=/opt/pdk}"
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
out=$root/build/drc
mkdir -p "$out"
report=$out/$cell.klayout.lyrdb
log=$out/$cell.klayout.log
[ -f "$gds" ] || { echo "DRC-KLAYOUT $cell FAIL: no GDS $gds"; exit 1; }
rm -f "$report"
t0=$(date +%s.%N)
klayout -b -r "$deck" -rd input="$gds" -rd topcell="$cell" -rd report="$report" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr="${DRC_THREADS:-2}" >"$log" 2>&1
rc=$?
dt=$(echo "$(date +%s.%N) - $t0" | bc)
if [ $rc -ne 0 ] || [ ! -f "$report" ]; then
    echo "DRC-KLAYOUT $cell FAIL: klayout exit $rc, no report (log $log)"
    exit 1
fi
n=$(grep -c '<item>' "$report")
# rule names of the items, with counts
grep -A3 '<item>' "$report" | sed -n 's/.*<category>\(.*\)<\/category>.*/\1/p' | tr -d "'" | sort | uniq -c | sort -rn | head -20 | sed 's/^/  /'
if [ "$n" -eq 0 ]; then st=PASS; else st=FAIL; fi
printf 'DRC-KLAYOUT %s %s errors %d time %.1f s (report %s)\n' "$cell" "$st" "$n" "$dt" "$report"
[ "$st" = PASS ]
