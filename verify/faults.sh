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
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cell=${1:-bias_vi}
: "${PDK_ROOT:=/opt/pdk}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
fd=$root/build/fault/$cell
rm -rf "$fd"; mkdir -p "$fd/drc" "$fd/lvs"
[ -f build/layout/$cell.mag ] || { echo "faults: build/layout/$cell.mag missing (make layout)"; exit 1; }
ok=0
# ---- 1. DRC fault
f=${cell}_fault_drc
tclsh verify/fault_move.tcl build/layout/$cell.mag "$fd/$f.mag" || exit 1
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
else
    echo "FAULT-DRC $cell MISSED: Magic ${m:-?} errors, KLayout ${k:-?} errors"; ok=1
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
[ -n "$pname" ] || { echo "faults: no NMOS with a plain W={param} in $cell"; exit 1; }
tclsh <<TCL
set f [open netlist/schematic/params.spice r]; set t [read \$f]; close \$f
if {![regexp -line {(^\.param.*\m$pname=)([0-9.eE+-]+)} \$t -> pre v]} { puts stderr "no $pname"; exit 1 }
regsub -line "(^\\\\.param.*\\\\m$pname=)\$v" \$t "\\\\1[expr {\$v * 1.2}]" t
set f [open $fd/params_fault.spice w]; puts -nonewline \$f \$t; close \$f
puts "faults: $pname \$v -> [expr {\$v * 1.2}] (W of $pdev) in build/fault/$cell/params_fault.spice"
TCL
mkdir -p "$fd/layout"
LAYOUT_PARAMS=$fd/params_fault.spice LAYOUT_OUTDIR=$fd/layout magic -dnull -noconsole -rcfile "$rc" \
    layout/cells/$cell.tcl </dev/null >"$fd/layout/$cell.log" 2>&1 || { echo "faults: layout failed"; exit 1; }
CELL=$cell LAYDIR=$fd/layout OUTDIR=$fd/lvs magic -dnull -noconsole -rcfile "$rc" verify/extract.tcl \
    </dev/null >"$fd/lvs/$cell.extract.log" 2>&1
if verify/lvs.sh "$cell" "$fd/lvs" >"$fd/lvs/$cell.lvs.out"; then
    echo "FAULT-LVS $cell MISSED: $(grep '^LVS' "$fd/lvs/$cell.lvs.out")"; ok=1
elif grep -q 'Property errors were found' "$fd/lvs/$cell.lvs.txt"; then
    echo "FAULT-LVS $cell detected: property error: $(grep -A2 'with property errors' "$fd/lvs/$cell.lvs.txt" | grep 'circuit1' | head -1 | tr -s ' ')"
else
    echo "FAULT-LVS $cell detected, but not as a property error: $(grep '^LVS' "$fd/lvs/$cell.lvs.out")"; ok=1
fi
exit $ok
