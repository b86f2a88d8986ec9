# handover/datasheet/pins.tcl -- the one description table of adimpa_top's pins.
# Only words live here: the pin names and their order come from the netlist
# (netlist/schematic/adimpa_top.spice), the weights from bench/lib.tcl
# (bench::weights), the supply range from spec/spec.tcl and VREF from bench::vref.
# Each entry: kind (supply ground output reference logic_pos logic_neg off) and text.
namespace eval pins {
    variable table {
        VDD  {supply    "Supply"}
        VSS  {ground    "Ground, substrate"}
        OUTP {output    "Bridge output: positive current leaves here, through the load, into OUTN"}
        OUTN {output    "Bridge output: negative current leaves here, through the load, into OUTP"}
        VREF {reference "Reference voltage input for the bias (V-to-I); draws no DC current"}
        OFF  {off       "High opens every bridge switch (third state); the bias keeps running"}
        C*I  {logic_neg "High enables the weight for negative current (OUTN -> load -> OUTP)"}
        C*   {logic_pos "High enables the weight for positive current (OUTP -> load -> OUTN)"}
    }
}

# Entry of a pin: dict kind text weight_ua (weight only for code pins)
proc pins::entry {pin} {
    variable table
    foreach {pat e} $table {
        if {[string match $pat $pin]} {
            lassign $e kind text
            set d [dict create kind $kind text $text weight_ua ""]
            if {[regexp {^C(\d)I?$} $pin -> k]} {
                set w [lindex $bench::weights [expr {$k - 1}]]
                if {$w eq ""} { error "handover/datasheet/pins.tcl: pin $pin has no weight in bench::weights ($bench::weights)" }
                dict set d weight_ua $w
                dict set d text "[dict get $d text]; weight $w uA"
            }
            return $d
        }
    }
    error "handover/datasheet/pins.tcl: no description for pin '$pin': add it to pins::table"
}

# Direction, type and voltage range of a pin in CACE's words, ranges as numbers or pin expressions
proc pins::electrical {pin} {
    set kind [dict get [pins::entry $pin] kind]
    set vmin [tcl::mathfunc::min {*}$spec::vdd_range]
    set vmax [tcl::mathfunc::max {*}$spec::vdd_range]
    switch $kind {
        supply    { return [list inout power $vmin $vmax] }
        ground    { return [list inout ground 0 0] }
        output    { return [list output signal VSS VDD] }
        reference { return [list input signal $bench::vref $bench::vref] }
        default   { return [list input digital VSS VDD] }
    }
}
