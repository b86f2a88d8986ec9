#!/bin/sh
# verify/query_faults.sh -- the layout query must catch a missing and a broken guard ring.
#
#   verify/query_faults.sh [CELL]        (default adimpa_b; run after its layout is built)
# Copies into build/fault/CELL-query/:
#   noring/  adimpa_b__bridge.mag without its instance of guard_adimpa_b__bridge
#   gap/     guard_adimpa_b__bias.mag with a 2 um cut across its left side (all layers)
# and runs verify/layout_query.tcl on each (LAYDIR = the copy, LAYPATH = build/layout).
# Prints one FAULT-QUERY line per fault; exit 0 only if the query FAILed on both.
# Ledger (verify/ledger.tcl, kind fault): "query fault CELL noring: query" and "query fault
# CELL gap: query", pass when detected as above; a fault not planted or not run: fail.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cell=${1:-adimpa_b}
: "${PDK_ROOT:=/opt/pdk}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
lay=$root/build/layout
fd=$root/build/fault/$cell-query
rm -rf "$fd"; mkdir -p "$fd/noring" "$fd/gap"
ok=0
record() { tclsh "$root/verify/ledger.tcl" record fault "query fault $cell $1: query" "$2" "$3" || ok=1; }
# 1. ring instance deleted: drop the 'use guard_...' block (use, timestamp, transform, box)
bridge=$(ls "$lay" | sed -n "s/^\(${cell}__bridge\)\.mag$/\1/p" | head -1)
[ -n "$bridge" ] || { echo "query_faults: no ${cell}__bridge.mag in $lay"
    for f in noring gap; do record $f fail "not planted: no ${cell}__bridge.mag in $lay"; done; exit 1; }
awk -v g="guard_$bridge" '$1 == "use" && $2 == g { skip = 4 } skip > 0 { skip--; next } { print }' \
    "$lay/$bridge.mag" > "$fd/noring/$bridge.mag"
# 2. a gap cut across the bias ring's left side
bias=${cell}__bias
cat > "$fd/gap/cut.tcl" <<TCL
cd $lay
load guard_$bias
select top cell
set b [box values]
set s [expr {int(round(1.0 / 0.005))}]
set ym [expr {([lindex \$b 1] + [lindex \$b 3]) / 2}]
box values [expr {[lindex \$b 0] - 10}] [expr {\$ym - \$s}] [expr {[lindex \$b 0] + 2 * \$s}] [expr {\$ym + \$s}]
erase *
cd $fd/gap
save guard_$bias
quit -noprompt
TCL
magic -dnull -noconsole -rcfile "$rc" "$fd/gap/cut.tcl" </dev/null >"$fd/gap/cut.log" 2>&1
for f in noring gap; do
    CELL=$cell LAYDIR=$fd/$f LAYPATH=$lay magic -dnull -noconsole -rcfile "$rc" verify/layout_query.tcl \
        </dev/null >"$fd/$f/query.log" 2>&1
    r=$?
    res=$(grep '^LAYOUT-QUERY' "$fd/$f/query.log")
    why=$(grep '^  FAIL' "$fd/$f/query.log" | head -2 | sed 's/^  FAIL *//' | tr '\n' ';')
    if [ $r -ne 0 ] && echo "$res" | grep -q FAIL; then
        echo "FAULT-QUERY $cell $f detected: $res: $why"
        record $f pass "detected: $(echo "$res" | sed 's/ time .*//'): $why"
    else
        echo "FAULT-QUERY $cell $f MISSED: $res (exit $r)"; ok=1
        record $f fail "MISSED: ${res:-no LAYOUT-QUERY line} (exit $r)"
    fi
done
exit $ok
