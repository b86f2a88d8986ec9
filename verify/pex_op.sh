#!/bin/sh
# verify/pex_op.sh -- smoke test of the extracted netlists: operating point of CELL at
# 3.3 V, VREF 1.2 V, C1..C6 high, C1I..C6I and OFF low, 102 ohm from OUTP to OUTN.
#   verify/pex_op.sh [CELL]      (default adimpa_b; needs build/pex/CELL.spice, .rc.spice)
# Runs the schematic, the C and the R+C netlist (tt) in build/pex/sim/ and prints
#   PEX-OP <cell> <variant> i_load <uA>
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cell=${1:-adimpa_b}
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
d=$root/build/pex/sim; mkdir -p "$d"; cd "$d"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
# the kit's library as every bench reads it (lib/ngspice.tcl: the run-time library)
lib=$(tclsh "$root/lib/ngspice.tcl" libline tt) || { echo "PEX-OP $cell FAIL: no model library (lib/ngspice.tcl)"; exit 1; }
rc=0
for v in sch c rc; do
    case $v in
        sch) inc=$root/netlist/schematic/$cell.spice; par="";;
        c)   inc=$root/build/pex/$cell.spice; par=".include $root/netlist/schematic/params.spice";;
        rc)  inc=$root/build/pex/$cell.rc.spice; par=".include $root/netlist/schematic/params.spice";;
    esac
    { echo "* $cell ($v): op at 3.3 V, C codes high, 102 ohm OUTP -> OUTN"
      echo "$lib"
      echo "$par"; echo ".include \"$inc\""; echo ".temp 27"
      echo "VDD VDD 0 3.3"; echo "VREF VREF 0 1.2"; echo "VSS VSS 0 0"; echo "VOFF OFF 0 0"
      for k in 1 2 3 4 5 6; do echo "VC$k C$k 0 3.3"; echo "VC${k}I C${k}I 0 0"; done
      echo "XDUT VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I $cell"
      echo "RL OUTP lb 102"; echo "VM lb OUTN 0"
      echo ".control"; echo "op"; echo "print i(VM)"; echo ".endc"; echo ".end"; } > op_$v.cir
    ngspice -b op_$v.cir > op_$v.log 2>&1
    i=$(sed -n 's/^i(vm) = \(.*\)$/\1/p' op_$v.log)
    if [ -z "$i" ]; then echo "PEX-OP $cell $v FAIL (log $d/op_$v.log)"; rc=1; continue; fi
    echo "PEX-OP $cell $v i_load $(echo "$i" | awk '{printf "%.2f", $1 * 1e6}') uA"
done
exit $rc
