# Zout bench: the differential output impedance the floating load sees, by AC
# analysis, at each of the 20 levels and both polarities (OFF low), one deck per
# condition. The load's series source VX carries the AC drive (ac 1); the
# ammeter VM reads the loop current.
#
# Sign convention (bench::load: RP1 OUTP-la 1, RL la-lb 100, VX lb-lc, VM lc-ld,
# RP2 ld-OUTN 1; ngspice's i(vm) is the current entering VM's + node lc, i.e.
# flowing out of OUTP through the load into OUTN). Small signal, the block is an
# impedance Zd between OUTP and OUTN (its DC current is no AC source). Around
# the loop: V(OUTP) - V(OUTN) = 102 I + v(VX) with v(VX) = 1. The load current
# I leaves OUTP, so the block takes -I in at OUTP: V(OUTP) - V(OUTN) = -I Zd.
# Hence -I Zd = 102 I + 1, I = -1 / (Zd + 102) and
#     Zd = -1 / i(vm) - 102        (not 1/i(vm) - 102: that is -Zd - 204).
# '-selftest 1' checks this on known impedances in place of the block.
#
# Points: ac dec 10 from 1 kHz to 10 MHz, 41 points; index 0 = 1 kHz, 20 =
# 100 kHz (the excitation frequency), 30 = 1 MHz. Each point's frequency is
# printed with it and held against the expected one, so a wrong index fails.
# Rows (per condition, the worst of the 40 settings):
#   zout_100k    (MOhm) smallest |Zd| at 100 kHz
#   zout_re      (kOhm) lowest Re(Zd) anywhere from 1 kHz to 10 MHz
#   info_zout_1m (MOhm) smallest |Zd| at 1 MHz
#   info_zout_dc (MOhm) smallest |Zd| at 1 kHz (the sweep's low end). Not the DC
#                value for these cells: their |Zd| turns down at a few Hz (the
#                bias lines VBP/VBN carry the output swing from one side of the
#                bridge to the other), so the bench also runs one point at 1 mHz
#                and prints its smallest |Zd| beside the rows: that one is what
#                bench/rout.tcl measures with its +/-0.2 V steps.
# The |Z|, phase and Re curves of every setting go to
# <out>/bench/zout/<cell>/<condition>.curves.tsv, and the per-setting figures
# to <condition>.settings.tsv beside it: not under results/, whose .tsv files
# the checker reads.
#   tclsh bench/zout.tcl ?-cells ..? ?-mode typ|short|full (bench::conditions)? ?-jobs N? ?-out DIR? ?-netlists DIR?
#   tclsh bench/zout.tcl -selftest 1 ?-out DIR?
source [file join [file dirname [info script]] lib.tcl]
namespace eval zout {
    variable rloop 102.0                  ;# 1 + 100 + 1 Ohm of the statement's load
    variable sweep "ac dec 10 1e3 1e7"
    # name -> {index in the sweep, its frequency}
    variable points {dc {0 1e3} 100k {20 1e5} 1m {30 1e6}}
    variable npoints 41
    # a second, one-point run near DC: the cross-check with bench/rout.tcl
    # (whose +/-0.2 V steps measure the DC value); 1 kHz is not DC for a block
    # whose |Zd| turns down at a few Hz
    variable flf 1e-3
}

# The statement's load with VX as the AC drive. lib.tcl's load is shared with the
# DC benches (VX a plain 0 V source there), so the AC term is added here.
proc zout::load {} {
    set l [bench::load]
    set a [string map {"VX lb lc 0\n" "VX lb lc 0 ac 1\n"} $l]
    if {$a eq $l} { error "bench/zout.tcl: bench::load (bench/lib.tcl) no longer has the line 'VX lb lc 0': update zout::load to the new load" }
    return $a
}

# The settings: label (p5 .. p100, n5 .. n100) -> {pol uA}
proc zout::settings {} {
    set s {}
    for {set ua 5} {$ua <= 100} {incr ua 5} {
        foreach pol {p n} { lappend s $pol$ua [list $pol $ua] }
    }
    return $s
}
proc zout::describe {label} {
    if {![regexp {^([pn])(\d+)$} $label -> pol ua]} { return $label }
    return "$ua uA [expr {$pol eq "p" ? "pos" : "neg"}]"
}

# Control lines that measure one setting after the AC run: the raw loop
# current at the three points (the Tcl reduction turns it into Zd, zout::z),
# Re(Zd) over the whole sweep with its lowest value and frequency, |Zd| at
# 100 kHz by ngspice (cross-checked against the Tcl value), and the curves
# written to <curvedir>/<label>.dat.
proc zout::measure {label curvedir} {
    variable rloop
    variable points
    set c "$zout::sweep\nlet z = -1/i(vm) - $rloop\nlet fr = real(frequency)\nlet zr = real(z)\n"
    append c "let zm = mag(z)\nlet zp = ph(z)*180/pi\nlet np = length(zr)\n"
    set echo "echo RESULT ${label}_np=\$&np"
    dict for {pt fi} $points {
        lassign $fi i -
        append c "let f_$pt = fr\[$i\]\nlet ir_$pt = real(i(vm)\[$i\])\nlet ii_$pt = imag(i(vm)\[$i\])\n"
        append echo " ${label}_f_$pt=\$&f_$pt ${label}_ir_$pt=\$&ir_$pt ${label}_ii_$pt=\$&ii_$pt"
    }
    # index of the lowest Re(Zd): ngspice has no argmin, so a loop over the 41 points
    append c "let kmin = 0\nlet k = 1\nwhile k < np\n  if zr\[k\] < zr\[kmin\]\n    let kmin = k\n  end\n  let k = k + 1\nend\n"
    append c "let remin = zr\[kmin\]\nlet fremin = fr\[kmin\]\nlet chk = zm\[20\]\n"
    append echo " ${label}_remin=\$&remin ${label}_fremin=\$&fremin ${label}_chk=\$&chk"
    append c "$echo\n"
    append c "wrdata $curvedir/$label.dat zm zp zr\ndestroy all\n"
    # one point: ngspice makes scalars of the vectors, so no index
    append c "ac lin 1 $zout::flf $zout::flf\nlet f_lf = real(frequency)\nlet ir_lf = real(i(vm))\nlet ii_lf = imag(i(vm))\n"
    append c "echo RESULT ${label}_f_lf=\$&f_lf ${label}_ir_lf=\$&ir_lf ${label}_ii_lf=\$&ii_lf\ndestroy all\n"
    return $c
}

# Common head of the control block: wrdata's format (one frequency column, names)
proc zout::ctl_head {} {
    return "set wr_singlescale\nset wr_vecnames\n"
}

proc zout::curvedir {c} { return "[string map {/ _} [bench::cname $c]].curves" }

proc zout::deck {cell c} {
    set vdd [dict get $c vdd]
    set ctl [zout::ctl_head]
    foreach {label pu} [zout::settings] {
        lassign $pu pol ua
        set m [bench::bits [bench::level_mask $ua]]
        set pos [expr {$pol eq "p" ? $m : [bench::zeros]}]
        set neg [expr {$pol eq "n" ? $m : [bench::zeros]}]
        append ctl [bench::alter_state $vdd $pos $neg 0]
        append ctl [zout::measure $label [zout::curvedir $c]]
    }
    # ngspice's own time for the deck (parsed for the summary)
    append ctl "rusage\n"
    return "[bench::head $cell $c][bench::dut $cell][zout::load][bench::logic_sources].control\n$ctl.endc\n.end\n"
}

# ------------------------------------------------------------------ reduction
# Zd from the loop current I = ir + j ii (A) of the 1 V drive: -1/I - 102.
# Returns {re im} in Ohm; a zero or non-numeric current gives {nan nan}.
proc zout::z {ir ii} {
    variable rloop
    if {[bench::num $ir] eq "nan" || [bench::num $ii] eq "nan"} { return {nan nan} }
    set d [expr {double($ir) * $ir + double($ii) * $ii}]
    if {$d == 0} { return {nan nan} }
    # 1/I = (ir - j ii) / |I|^2
    list [expr {-$ir / $d - $rloop}] [expr {$ii / $d}]
}
proc zout::mag {zc} {
    lassign $zc re im
    if {$re eq "nan" || $im eq "nan"} { return nan }
    expr {hypot($re, $im)}
}

# The per-setting figures of one run. r: dict of RESULT values (ngspice::results).
# Returns a dict label -> {dc |Z| 100k |Z| 1m |Z| remin Re fremin Hz lf |Z| relf Re}
# in Ohm (dc is 1 kHz, lf the near-DC point);
# a missing value is an error naming the setting, a frequency that is not the
# expected one is an error (wrong index), a NaN stays nan.
proc zout::per_setting {r {where ""}} {
    variable points
    variable npoints
    set out [dict create]
    foreach {label -} [zout::settings] {
        set need [list ${label}_np ${label}_remin ${label}_fremin ${label}_chk ${label}_f_lf ${label}_ir_lf ${label}_ii_lf]
        dict for {pt -} $points { lappend need ${label}_f_$pt ${label}_ir_$pt ${label}_ii_$pt }
        foreach k $need {
            if {![dict exists $r $k]} { error "bench/zout.tcl:$where setting [zout::describe $label]: ngspice printed no $k (see the deck's log)" }
        }
        if {[bench::num [dict get $r ${label}_np]] ne "nan" && [dict get $r ${label}_np] != $npoints} {
            error "bench/zout.tcl:$where setting $label: the sweep has [dict get $r ${label}_np] points, not $npoints: fix zout::sweep and zout::points together"
        }
        set s [dict create]
        dict for {pt fi} $points {
            lassign $fi - fwant
            set f [dict get $r ${label}_f_$pt]
            if {[bench::num $f] eq "nan" || abs($f / $fwant - 1) > 1e-3} {
                error "bench/zout.tcl:$where setting $label: point '$pt' read at $f Hz, not $fwant: fix the index in zout::points"
            }
            dict set s $pt [zout::mag [zout::z [dict get $r ${label}_ir_$pt] [dict get $r ${label}_ii_$pt]]]
        }
        set f [dict get $r ${label}_f_lf]
        if {[bench::num $f] eq "nan" || abs($f / $zout::flf - 1) > 1e-3} {
            error "bench/zout.tcl:$where setting $label: the near-DC point read at $f Hz, not $zout::flf: fix zout::measure"
        }
        set zlf [zout::z [dict get $r ${label}_ir_lf] [dict get $r ${label}_ii_lf]]
        dict set s lf [zout::mag $zlf]
        dict set s relf [lindex $zlf 0]
        dict set s remin [bench::num [dict get $r ${label}_remin]]
        dict set s fremin [bench::num [dict get $r ${label}_fremin]]
        # ngspice's |Zd| at 100 kHz (the deck's expression) against the Tcl one:
        # both must carry the same sign and load subtraction
        set chk [bench::num [dict get $r ${label}_chk]]
        set mine [dict get $s 100k]
        if {$chk ne "nan" && $mine ne "nan" && abs($chk - $mine) > 1e-4 * abs($chk) + 1e-3} {
            error "bench/zout.tcl:$where setting $label: |Zd(100 kHz)| from the deck's expression ($chk) and from zout::z ($mine) differ: make both use the same formula"
        }
        dict set out $label $s
    }
    return $out
}

# The rows of one condition from its RESULT dict: a dict row -> {value setting freq}
# with value in the row's unit (zout_100k, info_zout_1m, info_zout_dc in MOhm,
# zout_re in kOhm). The smallest |Z| / lowest Re over the settings; any NaN
# makes the row nan (a setting that gave no number cannot be passed over).
proc zout::reduce {r {where ""}} { zout::rows [zout::per_setting $r $where] }
# The same from the per-setting figures (zout::per_setting), when the caller has them
proc zout::rows {ps} {
    set spec {zout_100k {100k 1e-6 {}} zout_re {remin 1e-3 fremin} info_zout_1m {1m 1e-6 {}} info_zout_dc {dc 1e-6 {}}}
    set rows [dict create]
    dict for {row def} $spec {
        lassign $def key scale fkey
        set best ""
        dict for {label s} $ps {
            # no NaN may pass through expr (Tcl raises a domain error on it): if, not ?:
            set v [dict get $s $key]
            set f ""
            if {$fkey ne ""} { set f [dict get $s $fkey] }
            if {$v eq "nan"} { set best [list nan $label $f]; break }
            if {$best eq "" || $v < [lindex $best 0]} { set best [list $v $label $f] }
        }
        lassign $best v label f
        if {$v ne "nan"} { set v [bench::num [expr {$v * $scale}]] }
        dict set rows $row [list $v $label $f]
    }
    return $rows
}

# ------------------------------------------------------------------ curves
# Merge the per-setting wrdata files (frequency zm zp zr) of one condition into
# one TSV, and return for each setting the frequency span where Re(Zd) < 0.
proc zout::merge_curves {dir cname} {
    set src [file join $dir [string map {/ _} $cname].curves]
    set out [open [file join $dir [string map {/ _} $cname].curves.tsv] w]
    puts $out "# Zd = -1/i(vm) - 102 Ohm (bench/zout.tcl), $cname\nsetting\tf_Hz\tmag_Ohm\tphase_deg\tre_Ohm"
    set neg [dict create]
    foreach {label -} [zout::settings] {
        set f [file join $src $label.dat]
        if {![file exists $f]} { close $out; error "bench/zout.tcl: $cname setting $label: no curve file $f (ngspice's wrdata failed: see the deck's log)" }
        set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
        foreach line [lrange $lines 1 end] {
            lassign $line fr zm zp zr
            puts $out [join [list $label $fr $zm $zp $zr] \t]
            if {[string is double -strict $zr] && $zr < 0} {
                if {![dict exists $neg $label]} { dict set neg $label [list $fr $fr] } else { dict set neg $label [list [lindex [dict get $neg $label] 0] $fr] }
            }
        }
    }
    close $out
    file delete -force $src
    return $neg
}

proc zout::write_settings {dir cname ps} {
    set fh [open [file join $dir [string map {/ _} $cname].settings.tsv] w]
    puts $fh "# per-setting figures of bench/zout.tcl, $cname (Ohm, Hz; z_lf, re_lf at $zout::flf Hz)\nsetting\tz_lf\tre_lf\tz_1k\tz_100k\tz_1m\tre_min\tf_re_min"
    dict for {label s} $ps {
        puts $fh [join [list $label [dict get $s lf] [dict get $s relf] [dict get $s dc] [dict get $s 100k] [dict get $s 1m] [dict get $s remin] [dict get $s fremin]] \t]
    }
    close $fh
}

# ------------------------------------------------------------------ self-test
# Known impedances in place of the block, measured with the same load and
# control lines: 1 MOhm || 5 pF (with a 50 uA DC current through it, which must
# not matter), and -1 MOhm || 5 pF (Re < 0: its sign must come out negative).
# Returns a list of failures (empty = pass).
proc zout::selftest {o} {
    set dir [file join [dict get $o -out] bench zout selftest]
    file mkdir $dir
    set fails {}
    foreach {name r c} {pos 1e6 5e-12 neg -1e6 5e-12} {
        file mkdir [file join $dir $name.curves]
        # the reduction expects all 40 labels: the same run under each (the
        # known impedance has no settings; p5 is the one checked below)
        set ctl [zout::ctl_head]
        foreach {label -} [zout::settings] { append ctl [zout::measure $label $name.curves] }
        set deck "* zout self-test: $r Ohm || $c F in place of the block (bench/zout.tcl)\n"
        append deck "RK OUTP OUTN $r\nCK OUTP OUTN $c\nIK OUTP OUTN 50u\n"
        # the only ground path: sets the DC level, carries no AC current
        append deck "RCM OUTN 0 1e3\n"
        append deck "[zout::load].control\n$ctl.endc\n.end\n"
        set f [file join $dir $name.sp]
        set fh [open $f w]; puts -nonewline $fh $deck; close $fh
        set res [ngspice::results [ngspice::run $f]]
        set ps [zout::per_setting $res " self-test $name"]
        set s [dict get $ps p5]
        # the exact impedance R / (1 + j w R C)
        dict for {pt fi} $zout::points {
            lassign $fi - fr
            set x [expr {2 * acos(-1) * $fr * $r * $c}]
            set want [expr {abs($r) / sqrt(1 + $x * $x)}]
            set got [dict get $s $pt]
            if {abs($got / $want - 1) > 1e-4} { lappend fails "$name: |Z($fr Hz)| = $got, want $want" }
        }
        set got [dict get $s lf]
        if {abs($got / abs($r) - 1) > 1e-4} { lappend fails "$name: |Z($zout::flf Hz)| = $got, want [expr {abs($r)}]" }
        # lowest Re: R / (1 + x^2) is lowest at 10 MHz for R > 0, at 1 kHz for R < 0
        set fr [expr {$r > 0 ? 1e7 : 1e3}]
        set x [expr {2 * acos(-1) * $fr * $r * $c}]
        set want [expr {$r / (1 + $x * $x)}]
        if {abs([dict get $s remin] / $want - 1) > 1e-4} { lappend fails "$name: lowest Re = [dict get $s remin], want $want" }
        if {abs([dict get $s fremin] / $fr - 1) > 1e-3} { lappend fails "$name: lowest Re at [dict get $s fremin] Hz, want $fr" }
        set rows [zout::rows $ps]
        set wantre [expr {$want / 1e3}]
        if {abs([lindex [dict get $rows zout_re] 0] / $wantre - 1) > 1e-4} { lappend fails "$name: row zout_re = [lindex [dict get $rows zout_re] 0] kOhm, want $wantre" }
        zout::merge_curves $dir $name
    }
    return $fails
}

# ------------------------------------------------------------------ main
proc zout::main {argv} {
    set o [bench::options $argv {-selftest 0}]
    if {[dict get $o -selftest]} {
        set fails [zout::selftest $o]
        if {[llength $fails]} { error "self-test failed (the sign or load subtraction in zout::measure / zout::z is wrong):\n  [join $fails "\n  "]" }
        puts "zout self-test: 1 MOhm || 5 pF and -1 MOhm || 5 pF measured as built (Zd = -1/i(vm) - 102 Ohm)"
        return
    }
    set conds [bench::conditions [dict get $o -mode] zout]
    # one pool over every cell and condition, so -jobs is used when a mode has one condition
    set jobs {}
    foreach cell [dict get $o -cells] {
        foreach c $conds {
            set dir [file join [dict get $o -out] bench zout $cell]
            file mkdir [file join $dir [zout::curvedir $c]]
            lappend jobs [list "$cell [bench::cname $c]" [bench::write_deck $o zout $cell [bench::cname $c] [zout::deck $cell $c]]]
        }
    }
    puts "zout bench: [dict get $o -cells], [llength $conds] conditions each, [llength $jobs] decks"
    set t0 [clock milliseconds]
    set outs [bench::run_all $jobs [dict get $o -jobs] "zout"]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach cell [dict get $o -cells] {
        set dir [file join [dict get $o -out] bench zout $cell]
        set rows {}
        set notes {}
        foreach c $conds {
            set cn [bench::cname $c]
            set text [dict get $outs "$cell $cn"]
            set r [ngspice::results $text]
            set ps [zout::per_setting $r " $cell $cn"]
            set red [zout::rows $ps]
            zout::write_settings $dir $cn $ps
            set neg [zout::merge_curves $dir $cn]
            foreach {row unit} {zout_100k MOhm zout_re kOhm info_zout_1m MOhm info_zout_dc MOhm} {
                lassign [dict get $red $row] v label f
                lappend rows [list $row $cn $v $unit]
                lappend notes [format "  %-14s %-22s worst at %s%s" $row $cn [zout::describe $label] [expr {$f eq "" ? "" : " ($f Hz)"}]]
            }
            if {[dict size $neg]} {
                set lo [tcl::mathfunc::min {*}[lmap {l s} $neg { lindex $s 0 }]]
                set hi [tcl::mathfunc::max {*}[lmap {l s} $neg { lindex $s 1 }]]
                set which [expr {[dict size $neg] == 40 ? "every setting" : [join [lmap l [dict keys $neg] { zout::describe $l }] {, }]}]
                lappend notes [format "  %s: Re(Zd) < 0 at %d of 40 settings (%s), between %.4g and %.4g Hz" $cn [dict size $neg] $which $lo $hi]
                foreach l {p5 n5 p100 n100} {
                    if {[dict exists $neg $l]} { lappend notes [format "      %-11s Re < 0 from %.4g to %.4g Hz" [zout::describe $l] {*}[dict get $neg $l]] }
                }
            } else {
                lappend notes "  $cn: Re(Zd) > 0 at every setting from 1 kHz to 10 MHz"
            }
            # near DC, for the cross-check with bench/rout.tcl (not a row: rout has it)
            set lfmin ""
            dict for {l s} $ps {
                if {[dict get $s lf] eq "nan"} { set lfmin [list nan $l nan]; break }
                if {$lfmin eq "" || [dict get $s lf] < [lindex $lfmin 0]} { set lfmin [list [dict get $s lf] $l [dict get $s relf]] }
            }
            lassign $lfmin v l re
            if {$v ne "nan"} { set v [format %.4g [expr {$v / 1e6}]]; set re [format %.4g [expr {$re / 1e6}]] }
            lappend notes "  $cn: |Zd($zout::flf Hz)| smallest $v MOhm at [zout::describe $l] (Re $re MOhm): compare bench/rout.tcl"
            if {[regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> el]} {
                lappend notes "  $cn: deck took $el s (ngspice)"
            }
        }
        bench::write_results $o $cell zout $rows
        bench::summary "zout $cell" $rows
        puts [join $notes \n]
    }
    puts "\nzout: [llength $jobs] decks in $wall s wall with -jobs [dict get $o -jobs]"
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {zout::main $argv} msg]} { puts stderr "bench/zout.tcl: $msg"; exit 1 }
}
