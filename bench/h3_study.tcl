# h3 study of rival B: what moves the 3rd harmonic of the 18/30/42 sum (issue 4).
# Each variant is a copy of the netlists with one edit; bench/fft.tcl runs it at
# tt/3.3V/27C and the edge charges are read from its charge column:
#   on / off   charge beyond the ideal square wave in the 300 ns after each turn-on /
#              turn-off edge, in ns x I (mean of the 6 positive-half edges of 2 periods)
#   widen      on + off: every pulse is that much wider than drawn.  The sum's 3rd
#              harmonic from equal widening alone is, with the edge angles of the sum,
#              about -41 dBc at 8.7 ns (schematic) and grows 20 dB/decade with it.
# Variants (extracted ones need 'make pex-adimpa_b' first):
#   sch            the schematic
#   sch_out600     + 600 fF from OUTP and OUTN to VSS (output routing)
#   sch_node3      + 3 fF per finger on every c_n* and h_n* node (the NMOS sources' inner nodes)
#   sch_node8      + 8 fF per finger on the same nodes
#   sch_kd*        charge-balance dummies b_kd 0.22 / 0.34 (0.26 drawn)
#   sch_vcn10x     VCN reservoir 10x (b_cvw 36 -> 114)
#   sch_gL         the cascode-gate switches to VCN (XTP*, and XTN* where the netlist has them)
#                  at L = L um (sch_g0.5 sch_g6 ...): a longer switch lets the cascode gate rise
#                  slower, so the source turns on later
#   pex            the extracted layout (C): build/pex/adimpa_b.spice
#   pex_gL         the extracted layout with those switches at L = L um
# The design before the gate switches became long PMOS (transmission gates at L 0.5):
# git checkout c3a85db -- netlist/schematic layout/cells/adimpa_b.tcl, make pex-adimpa_b
# h3-study, then git checkout HEAD -- the same paths (it gave sch -41.5, pex -35.8 dBc at tt;
# widening 8.65 / 16.35 ns).
#
#   tclsh bench/h3_study.tcl ?-jobs N? ?-variants {sch pex ...}? ?-mode typ|short?   (make h3-study)
# -mode short: also ss/3.0V/0C and ff/5.0V/40C (h3 and h5 per condition; edge charges at tt).
# Writes build/h3_study/<variant>/ and prints the table.  Not a CI stage: a design study.
source [file join [file dirname [info script]] fft.tcl]
namespace eval h3s {
    variable out [file join $bench::root build h3_study]
    variable all {sch sch_out600 sch_node3 sch_node8 sch_kd0.22 sch_kd0.34 sch_vcn10x sch_g0.5 sch_g6 pex pex_g0.5 pex_g6}
}

proc h3s::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc h3s::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# weights k1..k6 from params.spice (not typed here)
proc h3s::weights {} {
    set p [h3s::slurp [file join $bench::root netlist schematic params.spice]]
    set w {}
    for {set i 1} {$i <= 6} {incr i} {
        if {![regexp -line "\\.param k$i=(\\d+)" $p -> v]} { error "params.spice: no k$i" }
        lappend w $v
    }
    return $w
}

# Extra devices before ".ends adimpa_b" of the copied schematic
proc h3s::append_sch {dir lines} {
    set f [file join $dir adimpa_b.spice]
    set t [h3s::slurp $f]
    if {![regsub {\n\.ends adimpa_b} $t "\n[join $lines \n]\n.ends adimpa_b" t]} { error "$f: no .ends adimpa_b" }
    h3s::spit $f $t
}

# Per-finger capacitance on the NMOS sources' inner nodes (c_nnK c_npK h_nnK h_npK)
proc h3s::node_caps {dir ff} {
    set nfu 2
    set lines {}
    set i 0
    foreach k [h3s::weights] {
        incr i
        foreach n {c_nn c_np h_nn h_np} {
            lappend lines "CH3S$n$i $n$i VSS [expr {$ff * $nfu * $k}]f"
        }
    }
    h3s::append_sch $dir $lines
}

# Replace one .param value in the copied params.spice
proc h3s::param {dir name value} {
    set f [file join $dir params.spice]
    set t [h3s::slurp $f]
    if {![regsub "$name=\[0-9.\]+" $t "$name=$value" t]} { error "$f: no $name" }
    h3s::spit $f $t
}

# The cascode-gate transmission gates (XT[NP]N[NP]k) of the schematic at length L
proc h3s::tg_sch {dir l} {
    set f [file join $dir adimpa_b.spice]
    set t [h3s::slurp $f]
    set n [regsub -all -line {^(XT[NP]N[NP]\d [^\n]* L=)\{[a-z_]+\}} $t "\\1$l" t]
    if {$n != 12 && $n != 24} { error "$f: $n cascode-gate switch lines (XTP*, XTN*), expected 12 or 24" }
    h3s::spit $f $t
    return $n
}

# The same devices in the extracted netlist: drain or source on VCN, gate an EN* net
proc h3s::tg_pex {file l want} {
    set out {}; set n 0
    foreach line [split [h3s::slurp $file] \n] {
        set t [split $line " "]
        if {[string match X* $line] && ([string match *VCN [lindex $t 1]] || [string match *VCN [lindex $t 3]])
            && [regexp {EN[BI]*\d$} [lindex $t 2]] && [regexp { l=[0-9.]+} $line]} {
            regsub { l=[0-9.]+} $line " l=$l" line
            incr n
        }
        lappend out $line
    }
    if {$n != $want} { error "$file: $n cascode-gate switches found, the schematic has $want (extract again: make pex-adimpa_b)" }
    return [join $out \n]
}

# Netlist folder of one variant
proc h3s::make {v} {
    variable out
    set dir [file join $out $v net]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob [file join $bench::root netlist schematic *.spice]] { file copy $f $dir }
    switch -glob -- $v {
        sch        {}
        sch_out600 { h3s::append_sch $dir {"CH3SOP OUTP VSS 600f" "CH3SON OUTN VSS 600f"} }
        sch_node3  { h3s::node_caps $dir 3 }
        sch_node8  { h3s::node_caps $dir 8 }
        sch_kd*    { h3s::param $dir b_kd [string range $v 6 end] }
        sch_vcn10x { h3s::param $dir b_cvw 114 }
        sch_g*     { h3s::tg_sch $dir [string range $v 5 end] }
        pex - pex_g* {
            set x [file join $bench::root build pex adimpa_b.spice]
            if {![file exists $x]} { error "$x missing: run make pex-adimpa_b first" }
            set t [h3s::slurp $x]
            if {$v ne "pex"} {
                set want [regexp -all -line {^XT[NP]N[NP]\d } [h3s::slurp [file join $bench::root netlist schematic adimpa_b.spice]]]
                set t [h3s::tg_pex $x [string range $v 5 end] $want]
            }
            h3s::spit [file join $dir pexb.spice] $t
            h3s::spit [file join $dir adimpa_b.spice] \
                ".include \"[file join $bench::root netlist schematic params.spice]\"\n.include \"[file join $dir pexb.spice]\"\n"
        }
        default { error "unknown variant $v (known: $h3s::all)" }
    }
    return $dir
}

# Edge charges (ns x I) from a fft .dat (t i t q): mean over the positive-half edges
proc h3s::edges {dat} {
    set t {}; set q {}
    foreach line [split [h3s::slurp $dat] \n] {
        if {[llength $line] >= 4} { lappend t [lindex $line 0]; lappend q [lindex $line 3] }
    }
    set t0 [lindex $t 0]
    set at {apply {{t q x} {
        # q at time x (linear between grid points)
        set dt [expr {[lindex $t 1] - [lindex $t 0]}]
        set i [expr {int(floor(($x - [lindex $t 0]) / $dt))}]
        set f [expr {($x - [lindex $t $i]) / $dt}]
        expr {[lindex $q $i] + $f * ([lindex $q [expr {$i + 1}]] - [lindex $q $i])}
    }}}
    set lvl [expr {([{*}$at $t $q [expr {$t0 + 3.5e-6}]] - [{*}$at $t $q [expr {$t0 + 2.0e-6}]]) / 1.5e-6}]
    # positive pulses of the sum (us into each period): the stimulus's edges
    set on 0.0; set off 0.0
    foreach p {0 10} {
        foreach {s e} {0.5 0.83333333 1.16666667 3.83333333 4.16666667 4.5} {
            set a [expr {$t0 + ($s + $p - 0.05) * 1e-6}]
            set on [expr {$on + ([{*}$at $t $q [expr {$a + 0.3e-6}]] - [{*}$at $t $q $a] - $lvl * 0.25e-6) / $lvl}]
            set a [expr {$t0 + ($e + $p - 0.05) * 1e-6}]
            set off [expr {$off + ([{*}$at $t $q [expr {$a + 0.3e-6}]] - [{*}$at $t $q $a] - $lvl * 0.05e-6) / $lvl}]
        }
    }
    list [expr {$on / 6 * 1e9}] [expr {$off / 6 * 1e9}]
}

# a finished child stays a zombie until Tcl reaps it: alive = exists and not Z
proc h3s::alive {pid} {
    if {[catch {h3s::slurp /proc/$pid/stat} st]} { return 0 }
    return [expr {[lindex [regsub {^.*\) } $st ""] 0] ne "Z"}]
}

proc h3s::main {argv} {
    variable out; variable all
    set o [dict create -jobs [bench::ncpu] -variants $all -mode typ]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set vs [dict get $o -variants]
    foreach v $vs { h3s::make $v }
    # one bench process per variant, at most -jobs at once
    set running {}; set left $vs; set done 0
    while {[llength $left] || [llength $running]} {
        while {[llength $left] && [llength $running] < [dict get $o -jobs]} {
            set v [lindex $left 0]; set left [lrange $left 1 end]
            set d [file join $out $v]
            set pid [exec tclsh [file join $bench::root bench fft.tcl] -cells adimpa_b -mode [dict get $o -mode] -jobs 1 \
                         -netlists [file join $d net] -out $d > [file join $d bench.log] 2>@1 &]
            lappend running [list $pid $v]
            puts "h3 study: $v started ([llength $left] waiting)"
        }
        after 2000
        set still {}
        foreach r $running {
            lassign $r pid v
            if {[h3s::alive $pid]} { lappend still $r } else { incr done; puts "h3 study: $v done ($done of [llength $vs])" }
        }
        set running $still
    }
    puts [format "\n%-12s %-12s %9s %9s %8s %8s %8s" variant condition "h3 dBc" "h5 dBc" "on ns" "off ns" "widen"]
    set fail 0
    foreach v $vs {
        set d [file join $out $v]
        set log [h3s::slurp [file join $d bench.log]]
        set h3s [regexp -all -inline -line {fft_h3\s+(\S+)\s+(\S+)} $log]
        set h5s [regexp -all -inline -line {fft_h5\s+\S+\s+(\S+)} $log]
        if {![llength $h3s] || [llength $h3s] != [llength $h5s] / 2 * 3} {
            puts [format "%-12s no result (log %s)" $v [file join $d bench.log]]; set fail 1; continue
        }
        foreach {- c h3} $h3s {- h5} $h5s {
            if {$c eq "tt/3.3V/27C"} {
                lassign [h3s::edges [file join $d bench fft adimpa_b tt_3.3V_27C.dat]] on off
                puts [format "%-12s %-12s %9.2f %9.2f %8.2f %8.2f %8.2f" $v $c $h3 $h5 $on $off [expr {$on + $off}]]
            } else {
                puts [format "%-12s %-12s %9.2f %9.2f" $v $c $h3 $h5]
            }
        }
    }
    exit $fail
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {h3s::main $argv} msg]} { puts stderr "bench/h3_study.tcl: $msg"; exit 1 }
}
