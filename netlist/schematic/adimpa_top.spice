* adimpa_top: the handed-over top cell: one instance of rival B (adimpa_b), same 18 ports.
.include adimpa_b.spice
.subckt adimpa_top VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
XB VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I adimpa_b
.ends adimpa_top
