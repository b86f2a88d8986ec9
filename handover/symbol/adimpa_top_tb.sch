v {xschem version=3.4.7 file_version=1.2
* adimpa_top_tb: the symbol adimpa_top.sym in a bench (VDD, VREF, logic sources, the
* 100 ohm + 2 x 1 ohm load and a 0 V ammeter Vamm). The .control block runs the code of
* b1..b6 in both polarities and with OFF. Netlist and check: make symbol-check.
* Opening it in xschem: XSCHEM_USER_LIBRARY_PATH=<repo>/handover/symbol (the kit's
* xschemrc appends it to the library path).
}
G {}
K {}
V {}
S {}
E {}
C {adimpa_top.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 170 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -20 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 170 20 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -170 -130 0 0 {name=l5 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -170 -110 0 0 {name=l6 sig_type=std_logic lab=OFF}
C {lab_pin.sym} -170 -90 0 0 {name=l7 sig_type=std_logic lab=C1}
C {lab_pin.sym} -170 -70 0 0 {name=l8 sig_type=std_logic lab=C2}
C {lab_pin.sym} -170 -50 0 0 {name=l9 sig_type=std_logic lab=C3}
C {lab_pin.sym} -170 -30 0 0 {name=l10 sig_type=std_logic lab=C4}
C {lab_pin.sym} -170 -10 0 0 {name=l11 sig_type=std_logic lab=C5}
C {lab_pin.sym} -170 10 0 0 {name=l12 sig_type=std_logic lab=C6}
C {lab_pin.sym} -170 30 0 0 {name=l13 sig_type=std_logic lab=C1I}
C {lab_pin.sym} -170 50 0 0 {name=l14 sig_type=std_logic lab=C2I}
C {lab_pin.sym} -170 70 0 0 {name=l15 sig_type=std_logic lab=C3I}
C {lab_pin.sym} -170 90 0 0 {name=l16 sig_type=std_logic lab=C4I}
C {lab_pin.sym} -170 110 0 0 {name=l17 sig_type=std_logic lab=C5I}
C {lab_pin.sym} -170 130 0 0 {name=l18 sig_type=std_logic lab=C6I}
C {vsource.sym} -900 -500 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -900 -530 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {gnd.sym} -900 -470 0 0 {name=l20 lab=GND}
C {vsource.sym} -800 -500 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -800 -530 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {gnd.sym} -800 -470 0 0 {name=l22 lab=GND}
C {vsource.sym} -700 -500 0 0 {name=VVREF value=\{vref\} savecurrent=false}
C {lab_pin.sym} -700 -530 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {gnd.sym} -700 -470 0 0 {name=l24 lab=GND}
C {vsource.sym} -600 -500 0 0 {name=VC1 value=\{vdd*b1*pos\} savecurrent=false}
C {lab_pin.sym} -600 -530 0 0 {name=l25 sig_type=std_logic lab=C1}
C {gnd.sym} -600 -470 0 0 {name=l26 lab=GND}
C {vsource.sym} -600 -350 0 0 {name=VC1I value=\{vdd*b1*(1-pos)\} savecurrent=false}
C {lab_pin.sym} -600 -380 0 0 {name=l27 sig_type=std_logic lab=C1I}
C {gnd.sym} -600 -320 0 0 {name=l28 lab=GND}
C {vsource.sym} -500 -500 0 0 {name=VC2 value=\{vdd*b2*pos\} savecurrent=false}
C {lab_pin.sym} -500 -530 0 0 {name=l29 sig_type=std_logic lab=C2}
C {gnd.sym} -500 -470 0 0 {name=l30 lab=GND}
C {vsource.sym} -500 -350 0 0 {name=VC2I value=\{vdd*b2*(1-pos)\} savecurrent=false}
C {lab_pin.sym} -500 -380 0 0 {name=l31 sig_type=std_logic lab=C2I}
C {gnd.sym} -500 -320 0 0 {name=l32 lab=GND}
C {vsource.sym} -400 -500 0 0 {name=VC3 value=\{vdd*b3*pos\} savecurrent=false}
C {lab_pin.sym} -400 -530 0 0 {name=l33 sig_type=std_logic lab=C3}
C {gnd.sym} -400 -470 0 0 {name=l34 lab=GND}
C {vsource.sym} -400 -350 0 0 {name=VC3I value=\{vdd*b3*(1-pos)\} savecurrent=false}
C {lab_pin.sym} -400 -380 0 0 {name=l35 sig_type=std_logic lab=C3I}
C {gnd.sym} -400 -320 0 0 {name=l36 lab=GND}
C {vsource.sym} -300 -500 0 0 {name=VC4 value=\{vdd*b4*pos\} savecurrent=false}
C {lab_pin.sym} -300 -530 0 0 {name=l37 sig_type=std_logic lab=C4}
C {gnd.sym} -300 -470 0 0 {name=l38 lab=GND}
C {vsource.sym} -300 -350 0 0 {name=VC4I value=\{vdd*b4*(1-pos)\} savecurrent=false}
C {lab_pin.sym} -300 -380 0 0 {name=l39 sig_type=std_logic lab=C4I}
C {gnd.sym} -300 -320 0 0 {name=l40 lab=GND}
C {vsource.sym} -200 -500 0 0 {name=VC5 value=\{vdd*b5*pos\} savecurrent=false}
C {lab_pin.sym} -200 -530 0 0 {name=l41 sig_type=std_logic lab=C5}
C {gnd.sym} -200 -470 0 0 {name=l42 lab=GND}
C {vsource.sym} -200 -350 0 0 {name=VC5I value=\{vdd*b5*(1-pos)\} savecurrent=false}
C {lab_pin.sym} -200 -380 0 0 {name=l43 sig_type=std_logic lab=C5I}
C {gnd.sym} -200 -320 0 0 {name=l44 lab=GND}
C {vsource.sym} -100 -500 0 0 {name=VC6 value=\{vdd*b6*pos\} savecurrent=false}
C {lab_pin.sym} -100 -530 0 0 {name=l45 sig_type=std_logic lab=C6}
C {gnd.sym} -100 -470 0 0 {name=l46 lab=GND}
C {vsource.sym} -100 -350 0 0 {name=VC6I value=\{vdd*b6*(1-pos)\} savecurrent=false}
C {lab_pin.sym} -100 -380 0 0 {name=l47 sig_type=std_logic lab=C6I}
C {gnd.sym} -100 -320 0 0 {name=l48 lab=GND}
C {vsource.sym} 0 -500 0 0 {name=VOFF value=\{vdd*off\} savecurrent=false}
C {lab_pin.sym} 0 -530 0 0 {name=l49 sig_type=std_logic lab=OFF}
C {gnd.sym} 0 -470 0 0 {name=l50 lab=GND}
C {res.sym} 400 -100 0 0 {name=RP1 value=1 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 -70 0 0 {name=l52 sig_type=std_logic lab=la}
C {res.sym} 400 0 0 0 {name=RL value=100 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l53 sig_type=std_logic lab=la}
C {lab_pin.sym} 400 30 0 0 {name=l54 sig_type=std_logic lab=lb}
C {res.sym} 400 100 0 0 {name=RP2 value=1 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l55 sig_type=std_logic lab=lb}
C {lab_pin.sym} 400 130 0 0 {name=l56 sig_type=std_logic lab=lc}
C {vsource.sym} 400 200 0 0 {name=Vamm value=0 savecurrent=false}
C {lab_pin.sym} 400 170 0 0 {name=l57 sig_type=std_logic lab=lc}
C {lab_pin.sym} 400 230 0 0 {name=l58 sig_type=std_logic lab=OUTN}
C {code_shown.sym} -900 250 0 0 {name=MODELS only_toplevel=false
format="tcleval( @value )"
value="* kit models and the block's netlists, read where they lie
* (netlist folder: ADIMPA_NETLISTS if set, else the repository's netlist/schematic;
* written without braces, which xschem's tcleval does not take)
.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include [file normalize [lindex [concat [file join [xschem get current_dirname] .. .. netlist schematic] [lindex [array get ::env ADIMPA_NETLISTS] 1]] end]/adimpa_top.spice]
"}
C {code_shown.sym} -300 250 0 0 {name=BENCH only_toplevel=false value="
* bench: supply, reference and the code (b1..b6 = C1..C6, weights 5 5 10 20 20 40 uA)
.param vdd=3.3 vref=1.2
.param b1=1 b2=0 b3=0 b4=1 b5=0 b6=0
.param pos=1 off=0
.control
op
echo RESULT ipos=$&i(vamm)
alterparam pos=0
reset
op
echo RESULT ineg=$&i(vamm)
alterparam pos=1
alterparam off=1
reset
op
echo RESULT ioff=$&i(vamm)
.endc
"}
