v {xschem version=3.4.7 file_version=1.2
* adimpa_top: bio-impedance excitation current source (SKY130), the handed-over block.
* Pins in the order of .subckt adimpa_top (netlist/schematic/adimpa_top.spice):
* VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I.
* Checked against the subckt by handover/symbol/check_symbol.tcl (make symbol-check).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -150 -150 150 -150 {}
L 4 150 -150 150 150 {}
L 4 150 150 -150 150 {}
L 4 -150 150 -150 -150 {}
T {@symname} -60 -30 0 0 0.4 0.4 {}
T {@name} 155 -175 0 0 0.3 0.3 {}
T {bio-impedance excitation current source} -120 10 0 0 0.2 0.2 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
L 7 0 -170 0 -150 {}
T {VDD} 5 -145 0 0 0.2 0.2 {}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
L 7 0 170 0 150 {}
T {VSS} 5 130 0 0 0.2 0.2 {}
B 5 167.5 -22.5 172.5 -17.5 {name=OUTP dir=inout}
L 7 170 -20 150 -20 {}
T {OUTP} 145 -26 0 1 0.2 0.2 {}
B 5 167.5 17.5 172.5 22.5 {name=OUTN dir=inout}
L 7 170 20 150 20 {}
T {OUTN} 145 14 0 1 0.2 0.2 {}
B 5 -172.5 -132.5 -167.5 -127.5 {name=VREF dir=in}
L 7 -170 -130 -150 -130 {}
T {VREF} -145 -136 0 0 0.2 0.2 {}
B 5 -172.5 -112.5 -167.5 -107.5 {name=OFF dir=in}
L 7 -170 -110 -150 -110 {}
T {OFF} -145 -116 0 0 0.2 0.2 {}
B 5 -172.5 -92.5 -167.5 -87.5 {name=C1 dir=in}
L 7 -170 -90 -150 -90 {}
T {C1} -145 -96 0 0 0.2 0.2 {}
B 5 -172.5 -72.5 -167.5 -67.5 {name=C2 dir=in}
L 7 -170 -70 -150 -70 {}
T {C2} -145 -76 0 0 0.2 0.2 {}
B 5 -172.5 -52.5 -167.5 -47.5 {name=C3 dir=in}
L 7 -170 -50 -150 -50 {}
T {C3} -145 -56 0 0 0.2 0.2 {}
B 5 -172.5 -32.5 -167.5 -27.5 {name=C4 dir=in}
L 7 -170 -30 -150 -30 {}
T {C4} -145 -36 0 0 0.2 0.2 {}
B 5 -172.5 -12.5 -167.5 -7.5 {name=C5 dir=in}
L 7 -170 -10 -150 -10 {}
T {C5} -145 -16 0 0 0.2 0.2 {}
B 5 -172.5 7.5 -167.5 12.5 {name=C6 dir=in}
L 7 -170 10 -150 10 {}
T {C6} -145 4 0 0 0.2 0.2 {}
B 5 -172.5 27.5 -167.5 32.5 {name=C1I dir=in}
L 7 -170 30 -150 30 {}
T {C1I} -145 24 0 0 0.2 0.2 {}
B 5 -172.5 47.5 -167.5 52.5 {name=C2I dir=in}
L 7 -170 50 -150 50 {}
T {C2I} -145 44 0 0 0.2 0.2 {}
B 5 -172.5 67.5 -167.5 72.5 {name=C3I dir=in}
L 7 -170 70 -150 70 {}
T {C3I} -145 64 0 0 0.2 0.2 {}
B 5 -172.5 87.5 -167.5 92.5 {name=C4I dir=in}
L 7 -170 90 -150 90 {}
T {C4I} -145 84 0 0 0.2 0.2 {}
B 5 -172.5 107.5 -167.5 112.5 {name=C5I dir=in}
L 7 -170 110 -150 110 {}
T {C5I} -145 104 0 0 0.2 0.2 {}
B 5 -172.5 127.5 -167.5 132.5 {name=C6I dir=in}
L 7 -170 130 -150 130 {}
T {C6I} -145 124 0 0 0.2 0.2 {}
