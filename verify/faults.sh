#!/bin/sh
# verify/faults.sh -- prove the checks catch planted faults (run after 'make layout').
#
#   verify/faults.sh [CELL]        (default bias_vi)
# 1. DRC: a copy of CELL with one metal1 shape moved to 0.07 um from its neighbour
#    (verify/fault_move.tcl) must fail both Magic DRC and KLayout DRC.
# 2. LVS: CELL laid out again from a params file whose first W parameter used by an
#    NMOS is 20 % larger must fail LVS on a property error, with the real schematic.
# Everything goes to build/fault/CELL/. Prints one FAULT line per check; exit 0 only if
# every planted fault was detected.
# Ledger (verify/ledger.tcl, kind fault), one record per FAULT line: "layout fault CELL
# met1_moved: magic drc + klayout drc" (pass: both found errors) and "layout fault CELL
# w_plus_20pct: lvs property" (pass: LVS failed with a property error); a fault the script
# could not plant or check records fail.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cell=${1:-bias_vi}
: "${PDK_ROOT:=/opt/pdk}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
fd=$root/build/fault/$cell
rm -rf "$fd"; mkdir -p "$fd/drc" "$fd/lvs"
rec_drc="layout fault $cell met1_moved: magic drc + klayout drc"
rec_lvs="layout fault $cell w_plus_20pct: lvs property"
recorded=
# record NAME VERDICT DETAIL (a ledger that cannot be written fails the script)
record() {
    tclsh "$root/verify/ledger.tcl" record fault "$1" "$2" "$3" || ok=1
    recorded="$recorded|$1|"
}
# stop: every fault not judged yet is a fail
die() {
    echo "$1"
    for n in "$rec_drc" "$rec_lvs"; do
        case $recorded in *"|$n|"*) ;; *) record "$n" fail "not judged: $1";; esac
    done
    exit 1
}
ok=0
[ -f build/layout/$cell.mag ] || die "faults: build/layout/$cell.mag missing (make layout)"
# ---- 1. DRC fault
f=${cell}_fault_drc
tclsh verify/fault_move.tcl build/layout/$cell.mag "$fd/$f.mag" || die "faults: verify/fault_move.tcl could not plant the DRC fault"
CELL=$f LAYDIR=$fd LAYPATH=$root/build/layout magic -dnull -noconsole -rcfile "$rc" verify/mag2gds.tcl </dev/null >"$fd/$f.gds.log" 2>&1
CELL=$f LAYDIR=$fd LAYPATH=$root/build/layout OUTDIR=$fd/drc magic -dnull -noconsole -rcfile "$rc" \
    verify/drc_magic.tcl </dev/null >"$fd/drc/$f.magic.log" 2>&1
m=$(sed -n 's/^DRC-MAGIC .* errors \([0-9]*\) .*/\1/p' "$fd/drc/$f.magic.log")
grep '^  [0-9]* x' "$fd/drc/$f.magic.log" | head -3
k=$(verify/drc_klayout.sh "$f" "$fd/$f.gds" | tee "$fd/drc/$f.klayout.txt" | sed -n 's/^DRC-KLAYOUT .* errors \([0-9]*\) .*/\1/p')
cat "$fd/drc/$f.klayout.txt" | grep -v '^DRC' | head -3
mv -f build/drc/$f.klayout.* "$fd/drc/" 2>/dev/null
if [ "${m:-0}" -gt 0 ] && [ "${k:-0}" -gt 0 ]; then
    echo "FAULT-DRC $cell detected: Magic $m errors, KLayout $k errors"
    record "$rec_drc" pass "detected: Magic $m errors, KLayout $k errors"
else
    echo "FAULT-DRC $cell MISSED: Magic ${m:-?} errors, KLayout ${k:-?} errors"; ok=1
    record "$rec_drc" fail "MISSED: Magic ${m:-?} errors, KLayout ${k:-?} errors"
fi
# ---- 2. LVS fault: a W parameter of the cell's first NMOS, +20 %
par=$(tclsh <<TCL
source layout/lib/common.tcl
set s [layout::subckt $cell]
foreach d [dict get \$s devices] {
    if {[string match *nfet* [dict get \$d model]] && [regexp {W=\{?([A-Za-z_][A-Za-z0-9_]*)\}?(\s|$)} [dict get \$d line] -> p]} {
        puts "\$p [dict get \$d name]"; break
    }
}
TCL
)
set -- $par
pname=${1:-}; pdev=${2:-}
[ -n "$pname" ] || die "faults: no NMOS with a plain W={param} in $cell"
tclsh <<TCL
set f [open netlist/schematic/params.spice r]; set t [read \$f]; close \$f
if {![regexp -line {(^\.param.*\m$pname=)([0-9.eE+-]+)} \$t -> pre v]} { puts stderr "no $pname"; exit 1 }
regsub -line "(^\\\\.param.*\\\\m$pname=)\$v" \$t "\\\\1[expr {\$v * 1.2}]" t
set f [open $fd/params_fault.spice w]; puts -nonewline \$f \$t; close \$f
puts "faults: $pname \$v -> [expr {\$v * 1.2}] (W of $pdev) in build/fault/$cell/params_fault.spice"
TCL
mkdir -p "$fd/layout"
LAYOUT_PARAMS=$fd/params_fault.spice LAYOUT_OUTDIR=$fd/layout magic -dnull -noconsole -rcfile "$rc" \
    layout/cells/$cell.tcl </dev/null >"$fd/layout/$cell.log" 2>&1 || die "faults: layout failed"
CELL=$cell LAYDIR=$fd/layout OUTDIR=$fd/lvs magic -dnull -noconsole -rcfile "$rc" verify/extract.tcl \
    </dev/null >"$fd/lvs/$cell.extract.log" 2>&1
if verify/lvs.sh "$cell" "$fd/lvs" >"$fd/lvs/$cell.lvs.out"; then
    echo "FAULT-LVS $cell MISSED: $(grep '^LVS' "$fd/lvs/$cell.lvs.out")"; ok=1
    record "$rec_lvs" fail "MISSED ($pname +20 %): $(grep '^LVS' "$fd/lvs/$cell.lvs.out")"
elif grep -q 'Property errors were found' "$fd/lvs/$cell.lvs.txt"; then
    why=$(grep -A2 'with property errors' "$fd/lvs/$cell.lvs.txt" | grep 'circuit1' | head -1 | tr -s ' ')
    echo "FAULT-LVS $cell detected: property error: $why"
    record "$rec_lvs" pass "detected ($pname +20 %, W of $pdev): property error: $why"
else
    echo "FAULT-LVS $cell detected, but not as a property error: $(grep '^LVS' "$fd/lvs/$cell.lvs.out")"; ok=1
    record "$rec_lvs" fail "detected, but not as a property error ($pname +20 %): $(grep '^LVS' "$fd/lvs/$cell.lvs.out")"
fi
exit $ok
