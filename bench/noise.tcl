# Noise bench: .noise of the load current with the bridge held on at the 5 uA
# and 100 uA codes, read at 100 kHz. ngspice's .noise takes only voltages, so
# the bench's ammeter VM drives a CCCS (1 A/A) into a noiseless 1 Ohm resistor:
# 1 V/rtHz there is 1 A/rtHz of load current. Rows: noise_5u, noise_100u (pA/rtHz).
#   tclsh bench/noise.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval noise { variable f 1e5 }

proc noise::deck {cell c ua} {
    variable f
    set vdd [dict get $c vdd]
    set m [bench::bits [bench::level_mask $ua]]
    # codes as fixed DC sources for the held-on state
    set src ""
    foreach b $m n {C1 C2 C3 C4 C5 C6} { append src "V$n $n 0 [expr {$b ? $vdd : 0}]\n" }
    foreach n {C1I C2I C3I C4I C5I C6I OFF} { append src "V$n $n 0 0\n" }
    set meas "FN nout 0 VM 1\nRN nout 0 1 noisy=0\n"
    # 10 points a decade from 1 kHz: index 20 is 100 kHz (f); the run also prints
    # the spectrum's frequency there, so a wrong index cannot pass unseen
    set ctl "noise v(nout) VREF dec 10 1e3 1e6\nsetplot noise1\nlet nv = onoise_spectrum\[20\]\nlet nf = frequency\[20\]\necho RESULT n=\$&nv f=\$&nf\n"
    return "[bench::head $cell $c][bench::dut $cell "VDD VDD 0 {vdd}" "ac 1"][bench::load]$src$meas.control\n$ctl.endc\n.end\n"
}

proc noise::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] noise]
        set jobs {}
        foreach c $conds { foreach ua {5 100} {
            set lab "[bench::cname $c]/${ua}u"
            lappend jobs [list $lab [bench::write_deck $o noise $cell $lab [noise::deck $cell $c $ua]]]
        } }
        puts "noise bench: $cell, [llength $jobs] runs"
        set outs [bench::run_all $jobs [dict get $o -jobs] "noise $cell"]
        set rows {}
        foreach c $conds { foreach ua {5 100} {
            set r [ngspice::results [dict get $outs "[bench::cname $c]/${ua}u"]]
            if {abs([dict get $r f] / $noise::f - 1) > 1e-3} { error "noise read at [dict get $r f] Hz, not $noise::f" }
            lappend rows [list noise_${ua}u [bench::cname $c] [bench::num [expr {[dict get $r n] * 1e12}]] pA/rtHz]
        } }
        bench::write_results $o $cell noise $rows
        bench::summary "noise $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $argv} msg]} { puts stderr "bench/noise.tcl: $msg"; exit 1 }
}
