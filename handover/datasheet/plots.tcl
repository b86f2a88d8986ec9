# handover/datasheet/plots.tcl -- draws the datasheet's plots (docs/ds_*.png) with
# gnuplot from the benches' own output (their wrdata files and ngspice logs under
# build/bench/<bench>/<cell>/, their results files) and the layout picture with
# KLayout. Data and gnuplot scripts go to build/datasheet/plots/.
#   tclsh handover/datasheet/plots.tcl ?-cell CELL? ?-only NAME? ?-out DIR?
# NAME is one of the figures in ds::figures (handover/datasheet/dsdata.tcl).
# A figure whose data is missing is skipped with a message naming the bench to run;
# the datasheet then says "not run" for it.
source [file join [file dirname [file normalize [info script]]] dsdata.tcl]
source [file join $ds::root bench fft.tcl]
source [file join $ds::root bench startup.tcl]
source [file join $ds::root bench rout.tcl]

namespace eval plots {
    variable work [file join $ds::root build datasheet plots]
    variable out  [file join $ds::root docs]
    variable cell $::chosen
    variable term "set terminal png size 640,400 font ',9'\nset termoption noenhanced"
}

proc plots::bench_dir {bench} { variable cell; file join $ds::root build bench $bench $cell }
proc plots::need {file bench} {
    if {![file exists $file]} {
        return -code error -errorcode MISSING "$file missing: run [ds::bench_cmd [file join $ds::root build results] $plots::cell $bench] (make sim-chosen)"
    }
}
proc plots::write {name text} {
    variable work
    file mkdir $work
    set f [file join $work $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc plots::gnuplot {name script} {
    variable out; variable term
    set png [file join $out [lindex [dict get [plots::fig $name] file] 0]]
    set gp [plots::write $name.gp "$term\nset output '$png'\nset grid\n$script\n"]
    exec gnuplot $gp 2>@1
    puts "plot $name -> docs/[file tail $png] ([file size $png] bytes)"
}
proc plots::fig {name} {
    foreach {n file caption bench} $ds::figures { if {$n eq $name} { return [dict create file $file caption $caption bench $bench] } }
    error "no figure '$name' (known: [dict keys $ds::figures])"
}
# conditions the short form ran, nominal first
proc plots::conds {} { lmap c [bench::conditions short] { bench::cname $c } }

# ------------------------------------------------------------ the figures
# Output waveform: 2 periods of the measured load current and the ideal stimulus
proc plots::wave {} {
    set case sum18_30_42_100k_100u
    set dat [file join [plots::bench_dir fft] [string map {/ _} [ds::nominal]].dat]
    plots::need $dat fft
    set ideal [file join $ds::root tests cases $case.ideal.tsv]
    set h [fftb::header [file join $ds::root tests cases $case.pwl.spice]]
    set t0 [expr {[dict get $h settle_periods] / double([dict get $h freq])}]
    set t1 [expr {$t0 + 2.0 / [dict get $h freq]}]
    plots::gnuplot wave "set title 'adimpa_top ($plots::cell), [ds::nominal]: 18(+1) 30(-1) 42(+1) sum, 100 kHz'
set xlabel 'time (us)'; set ylabel 'load current (uA)'
set xrange \[[expr {$t0 * 1e6}]:[expr {$t1 * 1e6}]\]
set key bottom right
plot '$ideal' using (\$1*1e6):(\$2*1e6) with lines lw 2 lc rgb '#bbbbbb' title 'ideal stimulus (tests/cases)', \\
     '$dat' using (\$1*1e6):(\$2*1e6) with lines lw 1 lc rgb '#0044aa' title 'simulated (bench/fft.tcl)'"
}

# Spectrum: harmonics of the measured current (dBc) and the ideal series' lines
proc plots::spectrum {} {
    set case sum18_30_42_100k_100u
    set h [fftb::header [file join $ds::root tests cases $case.pwl.spice]]
    set np [dict get $h npoints]; set per [dict get $h periods]
    set floor -120.0
    set nmax 31
    set rows {}
    foreach cond [plots::conds] {
        set dat [file join [plots::bench_dir fft] [string map {/ _} $cond].dat]
        plots::need $dat fft
        set a [fft::harmonics [fftb::samples $dat $np] $per $nmax]
        lappend rows $cond [lmap x $a { fft::dbc $x [lindex $a 0] $floor }]
    }
    set ideal {}
    set i1 [waves::ideal_harmonic $fftb::terms 1]
    for {set n 1} {$n <= $nmax} {incr n} {
        set x [waves::ideal_harmonic $fftb::terms $n]
        lappend ideal [expr {abs($x) < 1e-12 * abs($i1) ? $floor : [fft::dbc $x $i1 $floor]}]
    }
    set txt "# n ideal_dBc [dict keys $rows]\n"
    for {set n 1} {$n <= $nmax} {incr n} {
        append txt "$n [lindex $ideal $n-1]"
        foreach {c v} $rows { append txt " [lindex $v $n-1]" }
        append txt \n
    }
    set f [plots::write spectrum.dat $txt]
    set lim [spec::get fft_h3 limit]
    set p "plot '$f' using (\$1-0.25):2:(0.2) with boxes fs solid 0.5 lc rgb '#bbbbbb' title 'ideal series (zeros at $floor)'"
    set col 3
    foreach {c v} $rows {
        append p ", '$f' using (\$1+[expr {0.1 * ($col - 3)}]):$col with impulses lw 2 title '$c'"
        incr col
    }
    append p ", $lim with lines dt 2 lc rgb 'red' title 'limit (fft_h3, fft_h5)'"
    plots::gnuplot spectrum "set title 'Harmonics of the load current, $plots::cell (bench/fft.tcl data, FFT over [dict get $h periods] periods)'
set xlabel 'harmonic n'; set ylabel 'dBc'
set xrange \[0:[expr {$nmax + 1}]\]; set yrange \[$floor:5\]
set boxwidth 0.2
set key bottom right
$p"
}

# Rout per level and polarity, every condition the rout bench ran
proc plots::rout {} {
    set txt "# level_uA"
    set conds {}
    foreach c [plots::conds] {
        set r [ds::log_results rout $plots::cell $c]
        if {[dict size $r]} { lappend conds $c $r; append txt " ${c}_p ${c}_n" }
    }
    if {![llength $conds]} { plots::need [file join [plots::bench_dir rout] none.log] rout }
    append txt \n
    for {set ua 5} {$ua <= 100} {incr ua 5} {
        append txt $ua
        foreach {c r} $conds {
            foreach pol {p n} {
                # the bench's reduction: Rout = 2 dv / |dI| (bench/rout.tcl)
                set di [dict get $r $pol$ua]
                append txt " [expr {$di > 0 ? 2 * $rout::dv / $di / 1e6 : 1e9}]"
            }
        }
        append txt \n
    }
    set f [plots::write rout.dat $txt]
    set p "plot "
    set col 2
    foreach {c r} $conds {
        append p "'$f' using 1:$col with linespoints pt 7 ps 0.6 title '$c +', '$f' using 1:[expr {$col + 1}] with linespoints pt 5 ps 0.6 dt 2 title '$c -', "
        incr col 2
    }
    append p "[spec::get rout limit] with lines lc rgb 'red' lw 2 title 'limit'"
    plots::gnuplot rout "set title 'Output resistance per level, $plots::cell (bench/rout.tcl)'
set xlabel 'level (uA)'; set ylabel 'Rout (MOhm)'; set logscale y
set key outside right
$p"
}

# Error per level after the gain calibration, as the dc bench defines it
proc plots::error {} {
    set txt "# level_uA"
    set conds {}
    foreach c [plots::conds] {
        set r [ds::log_results dc $plots::cell $c]
        if {[dict size $r]} { lappend conds $c $r; append txt " ${c}_p ${c}_n" }
    }
    if {![llength $conds]} { plots::need [file join [plots::bench_dir dc] none.log] dc }
    append txt \n
    for {set ua 5} {$ua <= 100} {incr ua 5} {
        set m [bench::level_mask $ua]
        append txt $ua
        foreach {c r} $conds {
            set g [expr {[dict get $r p63] / 100e-6}]
            set ideal [expr {$g * [bench::mask_ua $m] * 1e-6}]
            append txt " [expr {([dict get $r p$m] / $ideal - 1) * 100}] [expr {(-[dict get $r n$m] / $ideal - 1) * 100}]"
        }
        append txt \n
    }
    set f [plots::write error.dat $txt]
    set p "plot "
    set col 2
    foreach {c r} $conds {
        append p "'$f' using 1:$col with linespoints pt 7 ps 0.6 title '$c +', '$f' using 1:[expr {$col + 1}] with linespoints pt 5 ps 0.6 dt 2 title '$c -', "
        incr col 2
    }
    set p [string trimright $p {, }]
    plots::gnuplot error "set title '$plots::cell: error per level, gain calibrated at full scale (bench/dc.tcl); limit +/-[spec::get amp_err limit] %'
set xlabel 'level (uA)'; set ylabel 'I / (G x level) - 1 (%)'
set key outside right
$p"
}

# Monte Carlo histograms of amp_err and asym
proc plots::mc {} {
    set f [file join $ds::root build results $plots::cell mc.tsv]
    plots::need $f mc
    set d [ds::load [file join $ds::root build results] $plots::cell]
    set txt ""
    set panels {}
    foreach id {amp_err asym} {
        set v [lmap cv [dict get $d $id] { if {![string match mc:* [lindex $cv 0]]} continue; lindex $cv 1 }]
        set s [ds::stats $d $id]
        set m [dict get $s mc]
        lappend panels $id [llength $v] [dict get $m mean] [dict get $m sigma]
        set df [plots::write mc_$id.dat [join $v \n]\n]
        lappend files $df
    }
    set p "set multiplot layout 1,2\n"
    foreach {id n mean sig} $panels df $files {
        set lim [spec::get $id limit]
        set bw [expr {$sig > 0 ? $sig / 2.0 : 0.01}]
        append p "set title '$id ([spec::get $id unit]): n $n, mean [format %.3g $mean], sigma [format %.3g $sig]; limit [spec::get $id op] $lim'
set xlabel '$id ([spec::get $id unit])'; set ylabel 'runs'
set boxwidth $bw; set style fill solid 0.5
set xrange \[0:*\]; set yrange \[0:*\]; set offsets 0,0,1,0
plot '$df' using ($bw*floor(\$1/$bw)+$bw/2):(1) smooth freq with boxes notitle
"
    }
    append p "unset multiplot"
    plots::gnuplot mc "$p"
}

# Start-up: load current and VDD for the 1 us ramp at every condition run
proc plots::startup {} {
    set ramp [lindex $startup::ramps 0]
    set p "set multiplot layout 2,1\nset xlabel 'time (us)'\nset key outside right\n"
    set cur "plot "; set sup "plot "
    set any 0
    foreach c [plots::conds] {
        set dat [file join [plots::bench_dir startup] [string map {/ _} "$c/ramp$ramp"].dat]
        if {![file exists $dat]} continue
        set any 1
        append cur "'$dat' using (\$1*1e6):(\$2*1e6) with lines title '$c', "
        append sup "'$dat' using (\$1*1e6):4 with lines title '$c', "
    }
    if {!$any} { plots::need [file join [plots::bench_dir startup] none.dat] startup }
    append p "set title '$plots::cell start-up, [expr {$ramp * 1e6}] us supply ramp (bench/startup.tcl); limit [spec::get startup limit] us'\n"
    append p "set ylabel 'load current (uA)'\n[string trimright $cur {, }]\nset title ''\nset ylabel 'VDD (V)'\n[string trimright $sup {, }]\nunset multiplot"
    plots::gnuplot startup $p
}

# Layout: KLayout draws the GDS into a PNG
proc plots::layout {} {
    variable out
    set gds [file join $ds::root build layout $ds::top.gds]
    if {![file exists $gds]} {
        return -code error -errorcode MISSING "$gds missing: run make build/layout/$ds::top.gds"
    }
    set png [file join $out [dict get [plots::fig layout] file]]
    set lyp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    exec klayout -zz -r [file join $ds::here layout_png.py] -rd gds=$gds -rd png=$png -rd lyp=$lyp -rd top=$ds::top 2>@1
    puts "plot layout -> docs/[file tail $png] ([file size $png] bytes)"
}

proc plots::main {argv} {
    set o [dict create -cell $::chosen -only "" -out $plots::out]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set plots::cell [dict get $o -cell]
    set plots::out [file normalize [dict get $o -out]]
    file mkdir $plots::out
    set names [expr {[dict get $o -only] ne "" ? [dict get $o -only] : [lmap {n f c b} $ds::figures { set n }]}]
    set missing 0
    foreach n $names {
        plots::fig $n
        if {[catch {plots::$n} msg opts]} {
            if {[dict get $opts -errorcode] ne "MISSING"} { return -options $opts $msg }
            puts "plot $n: not drawn: $msg"
            file delete [file join $plots::out [dict get [plots::fig $n] file]]
            incr missing
        }
    }
    return $missing
}
set ds::here [file dirname [file normalize [info script]]]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} msg]} { puts stderr "handover/datasheet/plots.tcl: $msg"; exit 1 }
}
