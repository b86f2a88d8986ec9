# Start-up bench: the supply ramps from 0 (every node at 0, the bias's zero
# state) in 1 us and in 1 ms with the +100 uA code held high (tied to VDD).
# Row: startup = time from the end of the ramp (VDD at its final value) until the
# load current stays within 1 % of its final value (us), worst of the two ramps.
#   tclsh bench/startup.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval startup {
    variable ramps {1e-6 1e-3}
    variable settle 100e-6
}

proc startup::deck {cell c ramp dat} {
    variable settle
    set vdd [dict get $c vdd]
    set tend [expr {$ramp + $settle}]
    set src ""
    foreach n {C1 C2 C3 C4 C5 C6} { append src "V$n $n VDD 0\n" }
    foreach n {C1I C2I C3I C4I C5I C6I OFF} { append src "V$n $n 0 0\n" }
    set ctl "tran [format %g [expr {$tend / 1500}]] [format %g $tend] uic\nlinearize i(vm) v(VDD)\nwrdata $dat i(vm) v(VDD)\necho RESULT done=1\n"
    return "[bench::head $cell $c][bench::dut $cell "VDD VDD 0 PWL(0 0 $ramp {vdd})"][bench::load]$src.control\n$ctl.endc\n.end\n"
}

# Settling time (s) from VDD at its final value to the last moment outside +/-1 % of the final current
proc startup::settle {file vdd} {
    set fh [open $file]; set pts {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 4 && [string is double -strict [lindex $line 0]]} { lappend pts [list [lindex $line 0] [lindex $line 1] [lindex $line 3]] }
    }
    close $fh
    set ifin [lindex $pts end 1]
    if {abs($ifin) < 50e-6} { return nan }   ;# never started: no settling time
    set tfin ""; set tout ""
    foreach p $pts {
        lassign $p t i v
        if {$tfin eq "" && $v >= 0.999 * $vdd} { set tfin $t }
        if {abs($i - $ifin) > 0.01 * abs($ifin)} { set tout $t }
    }
    if {$tfin eq ""} { return nan }
    expr {max(0.0, $tout - $tfin)}
}

proc startup::main {argv} {
    variable ramps
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] startup]
        set jobs {}
        foreach c $conds { foreach r $ramps {
            set lab "[bench::cname $c]/ramp$r"
            set dat [file join [dict get $o -out] bench startup $cell [string map {/ _} $lab].dat]
            lappend jobs [list $lab [bench::write_deck $o startup $cell $lab [startup::deck $cell $c $r $dat]]]
        } }
        puts "startup bench: $cell, [llength $jobs] runs"
        bench::run_all $jobs [dict get $o -jobs] "startup $cell"
        set rows {}
        foreach c $conds {
            set worst 0.0
            foreach r $ramps {
                set lab "[bench::cname $c]/ramp$r"
                set t [startup::settle [file join [dict get $o -out] bench startup $cell [string map {/ _} $lab].dat] [dict get $c vdd]]
                if {$t eq "nan"} { set worst nan; break }
                set worst [expr {max($worst, $t)}]
            }
            lappend rows [list startup [bench::cname $c] [bench::num [expr {$worst eq "nan" ? "nan" : $worst * 1e6}]] us]
        }
        bench::write_results $o $cell startup $rows
        bench::summary "startup $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} msg]} { puts stderr "bench/startup.tcl: $msg"; exit 1 }
}
