#!/usr/bin/env tclsh
# Measure the SKY130 kit numbers the hand analysis needs (MOS square-law
# parameters per corner/temperature/length, Pelgrom mismatch, xhigh_po sheet
# resistance, MIM capacitance) with short ngspice runs, and write them as one
# Tcl dict `kit` to a generated file (argv 0, default build/kit/kit.tcl).
#
# Usage: tclsh analysis/kit_measure.tcl ?OUTFILE?
# Env:   KIT_JOBS = number of ngspice processes at once (default: nproc).
#
# Every number in the output comes from an ngspice run or from the kit's files;
# the constants below are only bias points and sizes chosen for the benches.

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root lib ngspice.tcl]

namespace eval km {
    # MOS bench: sizes in microns (the kit sets scale=1u), biases in volts
    variable devs    {nfet pfet}
    variable model   {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    variable corners {tt ss ff sf fs}
    variable temps   {0 27 40}
    variable lengths {1 2 4 8}
    variable W       10
    variable vdd     3.3
    variable vds     1.5
    variable vovs    {0.2 0.25 0.3 0.35 0.4 0.45 0.5}
    variable vov_op  0.3
    # Monte Carlo mismatch: runs x instances per area, two areas {W L}
    variable mc_runs 40
    variable mc_inst 4
    variable mc_areas {{10 2} {40 8}}
    variable mc_vov  {0.3 0.5}
    variable mc_seed 12345
    # resistor / capacitor benches
    variable res_corners {tt ll hh}
    variable res_W   1
    variable res_L   {10 40}
    variable res_v   0.1
    variable res_temps {27 0 40}
    variable mim_sizes {{10 10} {30 30}}
    variable mim_f   1e6

    variable results   ;# array: job -> dict of RESULT values
    variable jobs {}   ;# queue of {name generator dependencies}
    variable running 0
    variable failed ""
    variable t0
}

# ---------------------------------------------------------------- helpers

# Instance and op-value names; ngspice lower-cases everything.
proc km::inst {dev L} { return "x[string index $dev 0]$L" }
proc km::opv {inst dev par} {
    variable model
    return "@m.$inst.m[dict get $model $dev]\[$par\]"
}

# Source voltage of a device (nfet at ground, pfet at vdd), and the gate /
# drain voltage for a given |Vgs| or |Vds| as an ngspice expression string.
proc km::src {dev} { variable vdd; expr {$dev eq "nfet" ? 0 : $vdd} }
proc km::vnode {dev mag} {
    variable vdd
    if {$dev eq "nfet"} { return $mag }
    return [format %.6g [expr {$vdd - $mag}]]
}

# A value the deck printed must exist and be a number; an empty echo means an
# op parameter name ngspice does not know.
proc km::num {job key} {
    variable results
    if {![dict exists $results($job) $key]} { error "run $job did not print $key" }
    set v [dict get $results($job) $key]
    if {![string is double -strict $v]} {
        error "run $job printed '$key=$v': not a number (unknown op parameter?)"
    }
    return $v
}

# Least-squares slope through the origin: y = k*x.
proc km::fit0 {xs ys} {
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys { set sxy [expr {$sxy + $x*$y}]; set sxx [expr {$sxx + $x*$x}] }
    return [expr {$sxy / $sxx}]
}

# Straight line through two points: returns {intercept slope}.
proc km::line2 {x1 y1 x2 y2} {
    set k [expr {($y2 - $y1) / ($x2 - $x1)}]
    return [list [expr {$y1 - $k*$x1}] $k]
}

proc km::mean {xs} {
    set s 0.0; foreach x $xs { set s [expr {$s + $x}] }
    return [expr {$s / [llength $xs]}]
}
# Sample standard deviation (n-1).
proc km::stdev {xs} {
    set m [mean $xs]; set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    return [expr {sqrt($s / ([llength $xs] - 1))}]
}

# ---------------------------------------------------------------- decks

# One deck per MOS corner: all 8 devices (2 types x 4 lengths, W=10) share one
# circuit, each with its own gate and drain source, so one op solves them all.
# Per temperature: op -> vth of each device; then one op per overdrive with
# every gate set to its own vth+vov; then Vds=0, |Vgs|=vdd for Cox.
proc km::mos_deck {corner} {
    variable devs; variable lengths; variable W; variable vdd; variable vds
    variable temps; variable vovs; variable vov_op; variable model
    set d [list "* kit_measure: MOS $corner" [ngspice::libline $corner] "Vdd vdd 0 $vdd"]
    foreach dev $devs {
        foreach L $lengths {
            set x [inst $dev $L]
            set s [expr {$dev eq "nfet" ? "0" : "vdd"}]
            lappend d "$x d$x g$x $s $s [dict get $model $dev] W=$W L=$L nf=1" \
                "VD$x d$x 0 [vnode $dev $vds]" "VG$x g$x 0 [vnode $dev 1.0]"
        }
    }
    lappend d .control
    foreach T $temps {
        lappend d "set temp = $T"
        foreach dev $devs { foreach L $lengths {
            set x [inst $dev $L]
            lappend d "alter VD$x dc = [vnode $dev $vds]"
        }}
        # op vth moves a few mV with Vgs (series resistance, body node), so
        # take it at a guessed gate, then again with the gate at vth+vov_op
        lappend d op
        foreach dev $devs { foreach L $lengths {
            set x [inst $dev $L]
            # a control variable, since let vectors stay behind in this op's plot
            lappend d "let q = abs([opv $x $dev vth])" "set vth_$x = \"\$&q\"" \
                "let vg_$x = [expr {$dev eq "nfet" ? "" : "$vdd -"}] (\$vth_$x + $vov_op)" \
                "alter VG$x dc = \$&vg_$x"
        }}
        lappend d op
        foreach dev $devs { foreach L $lengths {
            set x [inst $dev $L]
            lappend d "let q = abs([opv $x $dev vth])" "set vth_$x = \"\$&q\"" \
                "echo RESULT ${dev}_${T}_${L}_vth=\$vth_$x"
        }}
        set i 0
        foreach vov $vovs {
            foreach dev $devs { foreach L $lengths {
                set x [inst $dev $L]
                if {$dev eq "nfet"} {
                    lappend d "let vg_$x = \$vth_$x + $vov"
                } else {
                    lappend d "let vg_$x = $vdd - \$vth_$x - $vov"
                }
                lappend d "alter VG$x dc = \$&vg_$x"
            }}
            lappend d op
            foreach dev $devs { foreach L $lengths {
                set x [inst $dev $L]
                set p "${dev}_${T}_${L}"
                lappend d "let id_$x = abs([opv $x $dev id])" "echo RESULT ${p}_id$i=\$&id_$x"
                if {$vov == $vov_op} {
                    # op_vth is a cross-check: the op vth should not move with Vgs
                    foreach par {gds cgs cgd cgso cgdo vth vdsat} {
                        lappend d "let q = [opv $x $dev $par]" "echo RESULT ${p}_op_$par=\$&q"
                    }
                }
            }}
            incr i
        }
        # Cox: channel fully on (|Vgs| = vdd), Vds = 0
        foreach dev $devs { foreach L $lengths {
            set x [inst $dev $L]
            set on [expr {$dev eq "nfet" ? $vdd : 0}]
            lappend d "alter VD$x dc = [src $dev]" "alter VG$x dc = $on"
        }}
        lappend d op
        foreach dev $devs { foreach L $lengths {
            set x [inst $dev $L]
            lappend d "let q = abs([opv $x $dev cgg])" "echo RESULT ${dev}_${T}_${L}_cgg=\$&q"
        }}
    }
    lappend d .endc .end
    return [join $d \n]
}

# Mismatch deck for one device type (section tt_mm: mismatch only, no process
# spread). mc_inst instances per area; each mc_source draws new mismatch for
# every instance, so one run gives mc_inst samples per area. The gates are set
# from the tt 27 C threshold of the same length (vth at vov 0.3 and 0.5); beta
# comes from the sqrt(Id) slope between the two, which does not depend on vth.
proc km::mc_deck {dev} {
    variable mc_runs; variable mc_inst; variable mc_areas; variable mc_vov
    variable mc_seed; variable vdd; variable vds; variable model
    set d [list "* kit_measure: mismatch $dev" [ngspice::libline tt_mm] "Vdd vdd 0 $vdd"]
    set s [expr {$dev eq "nfet" ? "0" : "vdd"}]
    lappend d "VD dd 0 [vnode $dev $vds]"
    set a 0
    foreach area $mc_areas {
        lassign $area W L
        set vth [num mos_tt ${dev}_27_${L}_vth]
        lappend d "VG$a g$a 0 [vnode $dev $vth]"
        for {set k 0} {$k < $mc_inst} {incr k} {
            lappend d "xa${a}k$k dd g$a $s $s [dict get $model $dev] W=$W L=$L nf=1"
        }
        incr a
    }
    lappend d .control "setseed $mc_seed"
    for {set r 0} {$r < $mc_runs} {incr r} {
        lappend d mc_source
        set j 0
        foreach vov $mc_vov {
            set a 0
            foreach area $mc_areas {
                set vth [num mos_tt ${dev}_27_[lindex $area 1]_vth]
                lappend d "alter VG$a dc = [vnode $dev [expr {$vth + $vov}]]"
                incr a
            }
            lappend d op
            for {set a 0} {$a < [llength $mc_areas]} {incr a} {
                for {set k 0} {$k < $mc_inst} {incr k} {
                    set x xa${a}k$k
                    lappend d "let q = abs([opv $x $dev id])" "echo RESULT r${r}_${x}_id$j=\$&q"
                    if {$j == 0} {
                        lappend d "let q = abs([opv $x $dev vth])" "echo RESULT r${r}_${x}_vth=\$&q"
                    }
                }
            }
            incr j
        }
    }
    lappend d .endc .end
    return [join $d \n]
}

# Resistor and MIM deck for one res/cap corner: two xhigh_po lengths at W=1
# (small voltage so the voltage coefficient stays out), two MIM sizes by AC
# current at one frequency. The tt deck also steps temperature.
proc km::rescap_deck {corner} {
    variable res_W; variable res_L; variable res_v; variable res_temps
    variable mim_sizes; variable mim_f
    set d [list "* kit_measure: res/cap $corner" [ngspice::libline $corner]]
    foreach L $res_L {
        lappend d "xr$L r$L 0 0 sky130_fd_pr__res_xhigh_po W=$res_W L=$L" "VR$L r$L 0 $res_v"
    }
    set i 0
    foreach sz $mim_sizes {
        lassign $sz w l
        lappend d "xc$i c$i 0 sky130_fd_pr__cap_mim_m3_1 W=$w L=$l" "VC$i c$i 0 dc 0 ac 1"
        incr i
    }
    lappend d .control
    set temps [expr {$corner eq "tt" ? $res_temps : [lrange $res_temps 0 0]}]
    foreach T $temps {
        lappend d "set temp = $T" op
        foreach L $res_L {
            lappend d "let q = $res_v / abs(i(VR$L))" "echo RESULT r_${T}_$L=\$&q"
        }
    }
    lappend d "set temp = [lindex $res_temps 0]" "ac lin 1 $mim_f $mim_f"
    for {set i 0} {$i < [llength $mim_sizes]} {incr i} {
        lappend d "let q = abs(imag(i(VC$i))) / (2*pi*$mim_f)" "echo RESULT c$i=\$&q"
    }
    lappend d .endc .end
    return [join $d \n]
}

# ---------------------------------------------------------------- runner

# Queue a job: gen is a command returning the deck text, called only when the
# job starts (so it may read the results of the jobs in deps).
proc km::add {name gen {deps {}}} {
    variable jobs
    lappend jobs [list $name $gen $deps]
}

# Start queued jobs whose dependencies are done, up to maxjobs at once.
proc km::schedule {} {
    variable jobs; variable running; variable maxjobs; variable results; variable failed
    if {$failed ne ""} return
    foreach j $jobs {
        lassign $j name gen deps
        set ready [expr {$running < $maxjobs}]
        foreach dep $deps { if {![info exists results($dep)]} { set ready 0 } }
        if {!$ready} continue
        set jobs [lsearch -all -inline -exact -not $jobs $j]
        if {[catch {launch $name $gen} msg]} { set failed $msg; return }
    }
}

# Write the deck into its run folder and start ngspice there as a pipe; the
# output is collected by a file event so several runs go on at once.
proc km::launch {name gen} {
    variable rundir; variable running; variable jobs
    variable buf; variable started; variable chans
    set dir [file join $rundir $name]
    ngspice::prepare_dir $dir
    set f [open [file join $dir deck.sp] w]
    puts $f [{*}$gen]
    close $f
    set here [pwd]
    cd $dir
    set ch [open "|ngspice -b deck.sp 2>@1" r]
    cd $here
    fconfigure $ch -blocking 0
    set buf($name) ""
    set chans($name) $ch
    set started($name) [clock milliseconds]
    incr running
    fileevent $ch readable [list km::collect $ch $name]
    puts "\[kit\] start $name ($running running, [llength $jobs] queued)"
}

proc km::collect {ch name} {
    variable buf; variable chans
    append buf($name) [read $ch]
    if {![eof $ch]} return
    unset chans($name)
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] }
    }
    if {[catch {finish $name $code} err]} {
        variable failed; set failed $err
    }
    variable running; incr running -1
    schedule
    variable done; set done 1
}

# Check and parse one finished run; keep its log in the run folder.
proc km::finish {name code} {
    variable buf; variable results; variable rundir; variable started
    variable jobs; variable running
    set dir [file join $rundir $name]
    set f [open [file join $dir ngspice.log] w]; puts -nonewline $f $buf($name); close $f
    ngspice::check [file join $dir deck.sp] $dir $buf($name) $code
    set results($name) [ngspice::results $buf($name)]
    set sec [expr {([clock milliseconds] - $started($name)) / 1000.0}]
    set left [expr {[llength $jobs] + $running - 1}]
    puts [format "\[kit\] done  %-10s %5.1f s, %d values (%d left)" \
        $name $sec [dict size $results($name)] $left]
}

# After a failure: end the ngspice processes this script started (by pid).
proc km::stop_all {} {
    variable chans
    foreach {name ch} [array get chans] {
        foreach p [pid $ch] { catch {exec kill $p} }
        catch {close $ch}
    }
}

proc km::run_all {} {
    variable jobs; variable running; variable failed; variable done
    schedule
    while {$running > 0 && $failed eq ""} { vwait ::km::done }
    if {$failed ne ""} { stop_all; error $failed }
    if {[llength $jobs]} { error "jobs never started: [lmap j $jobs {lindex $j 0}]" }
}

# ---------------------------------------------------------------- analysis

# Square-law and small-signal numbers for one device/corner/temp/length.
proc km::mos_values {dev corner T L} {
    variable W; variable vovs; variable vov_op
    set job mos_$corner
    set p ${dev}_${T}_${L}
    set Wm [expr {$W * 1e-6}]; set Lm [expr {$L * 1e-6}]
    set xs {}; set ys {}; set i 0
    foreach vov $vovs {
        lappend xs [expr {0.5 * $W / $L * $vov**2}]
        lappend ys [num $job ${p}_id$i]
        incr i
    }
    set id [num $job ${p}_id[lsearch -real $vovs $vov_op]]
    dict set v vth    [num $job ${p}_vth]
    dict set v kp     [fit0 $xs $ys]
    dict set v lambda [expr {[num $job ${p}_op_gds] / $id}]
    dict set v cox    [expr {[num $job ${p}_cgg] / ($Wm*$Lm)}]
    # op cgs/cgd are intrinsic (-dQg/dV, hence the sign); add the overlap
    dict set v cgs_sat [expr {(abs([num $job ${p}_op_cgs]) + [num $job ${p}_op_cgso]) / ($Wm*$Lm)}]
    dict set v cgd_sat [expr {(abs([num $job ${p}_op_cgd]) + [num $job ${p}_op_cgdo]) / $Wm}]
    dict set v id_per_sq_at_vov03 [expr {$id * $L / $W}]
    return $v
}

# Pelgrom fit (per device): sigma = A/sqrt(W*L), least squares over the areas.
proc km::mismatch {dev} {
    variable mc_runs; variable mc_inst; variable mc_areas; variable mc_vov
    set job mc_$dev
    set xs {}; set svt {}; set sb {}
    set a 0
    foreach area $mc_areas {
        lassign $area W L
        set vths {}; set betas {}
        for {set r 0} {$r < $mc_runs} {incr r} {
            for {set k 0} {$k < $mc_inst} {incr k} {
                set x r${r}_xa${a}k$k
                lappend vths [num $job ${x}_vth]
                set s [expr {(sqrt([num $job ${x}_id1]) - sqrt([num $job ${x}_id0])) \
                             / ([lindex $mc_vov 1] - [lindex $mc_vov 0])}]
                lappend betas [expr {2*$s*$s}]
            }
        }
        lappend xs [expr {1.0 / sqrt($W*1e-6 * $L*1e-6)}]
        lappend svt [stdev $vths]
        lappend sb [expr {[stdev $betas] / [mean $betas]}]
        dict set info $W/$L [list [stdev $vths] [lindex $sb end] [llength $vths]]
        incr a
    }
    return [list avt [fit0 $xs $svt] abeta [fit0 $xs $sb] info $info]
}

# xhigh_po: R(L) = 2*rhead + rsh*L/W; two lengths give both.
proc km::xhigh {corner T} {
    variable res_L; variable res_W
    lassign $res_L L1 L2
    lassign [line2 $L1 [num rescap_$corner r_${T}_$L1] $L2 [num rescap_$corner r_${T}_$L2]] b k
    return [list rsh [expr {$k * $res_W}] rhead [expr {$b / 2.0}]]
}

# MIM: C = carea*W*L + cperim*2*(W+L); two sizes give both (SI units).
proc km::mim {corner} {
    variable mim_sizes
    set rows {}
    set i 0
    foreach sz $mim_sizes {
        lassign $sz w l
        lappend rows [list [expr {$w*$l*1e-12}] [expr {2*($w+$l)*1e-6}] [num rescap_$corner c$i]]
        incr i
    }
    lassign $rows r1 r2
    lassign $r1 a1 p1 c1; lassign $r2 a2 p2 c2
    set det [expr {$a1*$p2 - $a2*$p1}]
    return [list carea [expr {($c1*$p2 - $c2*$p1) / $det}] cperim [expr {($a1*$c2 - $a2*$c1) / $det}]]
}

# ---------------------------------------------------------------- kit files

# Lines of the .lib section `sec`, with the folder of the lib file.
proc km::lib_section {sec} {
    set f [open $ngspice::kitlib]; set txt [read $f]; close $f
    if {![regexp "\\n\\.lib $sec\\n(.*?)\\n\\.endl $sec" $txt -> body]} {
        error "section $sec not found in $ngspice::kitlib"
    }
    return $body
}

# Files the tt section includes, as absolute paths.
proc km::tt_includes {} {
    set base [file dirname $ngspice::kitlib]
    set files {}
    foreach {- p} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)} [lib_section tt]] {
        lappend files [file join $base $p]
    }
    return $files
}

proc km::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# Value of a `.param NAME = {expr}` in the files the tt section loads, with
# the section's own .param values substituted (MC terms outside the braces
# are switched off in tt and are dropped).
proc km::tt_param {name} {
    set sec [lib_section tt]
    foreach f [tt_includes] {
        if {[regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" [slurp $f] -> e]} {
            return [eval_expr $e $sec]
        }
    }
    error "parameter $name not found in the files of section tt"
}

# Evaluate a kit expression after replacing names by their values from
# `.param` lines in $sec (or tt_param); refuse anything that is not arithmetic.
proc km::eval_expr {e sec} {
    # tokens: numbers (with exponents) or names; only names are looked up
    set toks [regexp -all -inline {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_]*} $e]
    foreach name [lsort -unique [lsearch -all -inline -regexp $toks {^[A-Za-z_]}]] {
        if {[regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $sec -> v]} {
        } else {
            set v [tt_param $name]
        }
        set e [regsub -all "\\m$name\\M" $e "($v)"]
    }
    if {![regexp {^[-+*/().0-9eE ]+$} $e]} { error "cannot evaluate kit expression '$e'" }
    return [expr "double($e)"]
}

# Body tempco of res_xhigh_po as the kit's model file states it: the
# `.model resbody` line inside the subckt. Returns {file tc1 tc2 tc1_expr}.
proc km::xhigh_tc {} {
    foreach f [tt_includes] {
        set t [slurp $f]
        if {![regexp {\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends\s+sky130_fd_pr__res_xhigh_po} $t blk]} continue
        if {![regexp {\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^\}]*\}|\S+)\s+tc2\s*=\s*(\{[^\}]*\}|\S+)} $blk -> e1 e2]} {
            error "no resbody tc1/tc2 in $f"
        }
        set sec [lib_section tt]
        return [list $f [eval_expr [string trim $e1 {{}}] $sec] [eval_expr [string trim $e2 {{}}] $sec] $e1]
    }
    error "sky130_fd_pr__res_xhigh_po not found in the files of section tt"
}

# The kit's stated per-device vth0 mismatch coefficient (for comparison).
proc km::kit_mm_vth0 {dev} {
    variable model
    set name sw_mm_vth0_[dict get $model $dev]
    foreach f [tt_includes] {
        if {[regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" [slurp $f] -> v]} { return $v }
    }
    return "(not found)"
}

proc km::ngspice_version {} {
    catch {exec ngspice -v} out
    if {[regexp {ngspice-(\S+)} $out -> v]} { return $v }
    error "cannot read the ngspice version: $out"
}

# ---------------------------------------------------------------- output

proc km::fmt {v} { format %.6g $v }

proc km::write_kit {out cmd} {
    variable devs; variable corners; variable temps; variable lengths
    variable W; variable vds; variable vov_op; variable vovs
    variable res_corners; variable res_W; variable res_L; variable mim_sizes; variable mim_f
    variable mc_runs; variable mc_inst; variable mc_areas; variable mc_seed
    set L {}
    lappend L "# GENERATED FILE, do not edit. Made by: $cmd" \
        "# on [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}] from ngspice runs in [file join [file dirname $out] runs]." \
        "# Load with: source analysis/kit.tcl; kit::load $out; kit::get ..." \
        "# All values SI. MOS: W=$W um, |Vds|=$vds V, Vsb=0 (nfet source/bulk at 0, pfet at VDD)." \
        "#  vth    |vth| op value at |Vds|=$vds V (V)" \
        "#  kp     mu*Cox (A/V^2), least squares of Id = kp/2*W/L*vov^2 over vov = $vovs V, vth fixed" \
        "#  lambda gds/Id at vov=$vov_op V (1/V)" \
        "#  cox    cgg/(W*L drawn) at |Vgs|=VDD, Vds=0 (F/m^2; intrinsic cgg, no overlap)" \
        "#  cgs_sat (|cgs| intrinsic + cgso overlap)/(W*L) at vov=$vov_op V  (F/m^2, PER AREA)" \
        "#  cgd_sat (|cgd| intrinsic + cgdo overlap)/W     at vov=$vov_op V  (F/m,   PER WIDTH)" \
        "#  id_per_sq_at_vov03  Id*L/W at vov=$vov_op V (A)" \
        "set kit \[dict create\]"
    foreach dev $devs { foreach c $corners { foreach T $temps { foreach l $lengths {
        dict for {k v} [mos_values $dev $c $T $l] {
            lappend L "dict set kit $dev $c $T $l $k [fmt $v]"
        }
    }}}}
    lappend L "# Mismatch, PER DEVICE: sigma(Vth) = avt/sqrt(W*L) (V*m), sigma(beta)/beta = abeta/sqrt(W*L) (m);" \
        "# a pair's difference has sqrt(2) times these. Section tt_mm, setseed $mc_seed, mc_source per run," \
        "# $mc_inst instances per area per run, areas W/L = [join [lmap a $mc_areas {join $a /}] {, }] um;" \
        "# beta from the sqrt(Id) slope between vov [join $::km::mc_vov { and }] V at |Vds|=$vds V."
    lappend L "# The kit varies only vth0 for these devices (its per-device coefficient is stated below), so" \
        "# abeta is only the second-order spread of the sqrt(Id) slope: treat beta mismatch as ~0."
    foreach dev $devs {
        set m [mismatch $dev]
        lappend L "#   kit: sw_mm_vth0_[dict get $::km::model $dev] = [kit_mm_vth0 $dev] (V*um, per device)"
        dict for {a i} [dict get $m info] {
            lassign $i s b n
            lappend L "#   $dev W/L=$a: sigma(vth)=[fmt $s] V, sigma(beta)/beta=[fmt $b] over $n samples"
        }
        lappend L "dict set kit mismatch $dev avt [fmt [dict get $m avt]]" \
            "dict set kit mismatch $dev abeta [fmt [dict get $m abeta]]" \
            "dict set kit mismatch $dev runs $mc_runs"
    }
    lappend L "# res_xhigh_po, W=$res_W um: R = 2*rhead + rsh*L/W fitted from L = [join $res_L {, }] um at 27 C" \
        "# (rsh per DRAWN width; rhead includes the length/width offsets of the model)."
    foreach c $res_corners {
        dict for {k v} [xhigh $c 27] { lappend L "dict set kit xhigh $k $c [fmt $v]" }
    }
    set tt0 [dict get [xhigh tt 0] rsh]; set tt40 [dict get [xhigh tt 40] rsh]
    lappend L "# rsh_t0 / rsh_t40: what ngspice gives at 0 / 40 C (tt); compare with tc1/tc2 below." \
        "dict set kit xhigh rsh_t0 [fmt $tt0]" "dict set kit xhigh rsh_t40 [fmt $tt40]"
    lassign [xhigh_tc] f tc1 tc2 e1
    lappend L "# tc1/tc2: body tempco stated by the kit ('.model resbody' of res_xhigh_po) in" \
        "#   $f" "#   tc1 = $e1 evaluated with the tt parameters" \
        "dict set kit xhigh tc1 [fmt $tc1]" "dict set kit xhigh tc2 [fmt $tc2]"
    lappend L "# cap_mim_m3_1 at 27 C: C = carea*W*L + cperim*2*(W+L) from sizes [join [lmap s $mim_sizes {join $s x}] {, }] um," \
        "# |I|/(2 pi f) at f = $mim_f Hz. carea_ll/_hh: same fit in the ll/hh sections."
    set m [mim tt]
    lappend L "dict set kit mim carea [fmt [dict get $m carea]]" "dict set kit mim cperim [fmt [dict get $m cperim]]"
    foreach c {ll hh} {
        set m [mim $c]
        lappend L "dict set kit mim carea_$c [fmt [dict get $m carea]]" "dict set kit mim cperim_$c [fmt [dict get $m cperim]]"
    }
    lappend L "dict set kit meta date [list [clock format [clock seconds] -format %Y-%m-%d]]" \
        "dict set kit meta ngspice_version [list [ngspice_version]]" \
        "dict set kit meta kitlib [list $ngspice::kitlib]"
    file mkdir [file dirname $out]
    set tmp $out.tmp
    set f [open $tmp w]; puts $f [join $L \n]; close $f
    file rename -force $tmp $out
}

# Short table and range checks, from the written file (so the file is tested).
proc km::report {out} {
    uplevel #0 [list source [file join $::root analysis kit.tcl]]
    kit::load $out
    puts "\ntt, 27 C, W=10 um, |Vds|=1.5 V"
    puts [format "%-5s %3s %8s %10s %9s %10s" dev L vth kp lambda cox]
    foreach dev {nfet pfet} {
        foreach L {1 2 4 8} {
            puts [format "%-5s %3s %8.4f %10.4g %9.4f %10.4g" $dev $L \
                [kit::get $dev tt 27 $L vth] [kit::get $dev tt 27 $L kp] \
                [kit::get $dev tt 27 $L lambda] [kit::get $dev tt 27 $L cox]]
        }
    }
    puts [format "xhigh rsh tt/ll/hh: %.1f / %.1f / %.1f ohm/sq, rhead tt %.1f ohm; t0/t40 %.1f / %.1f; tc1 %g tc2 %g" \
        [kit::get xhigh rsh tt] [kit::get xhigh rsh ll] [kit::get xhigh rsh hh] [kit::get xhigh rhead tt] \
        [kit::get xhigh rsh_t0] [kit::get xhigh rsh_t40] [kit::get xhigh tc1] [kit::get xhigh tc2]]
    foreach dev {nfet pfet} {
        puts [format "%s avt %.3g V*m (%.2f mV*um)  abeta %.3g m (%.2f %%*um)" $dev \
            [kit::get mismatch $dev avt] [expr {[kit::get mismatch $dev avt]*1e9}] \
            [kit::get mismatch $dev abeta] [expr {[kit::get mismatch $dev abeta]*1e8}]]
    }
    puts [format "mim carea %.4g F/m^2 (ll %.4g, hh %.4g), cperim %.4g F/m" \
        [kit::get mim carea] [kit::get mim carea_ll] [kit::get mim carea_hh] [kit::get mim cperim]]
    # plausibility ranges from the statement of work; out of range is reported, not fatal
    set rsh [kit::get xhigh rsh tt]
    foreach {what ok} [list \
        "nfet vth 0.7..0.9" [expr {[kit::get nfet tt 27 2 vth] > 0.7 && [kit::get nfet tt 27 2 vth] < 0.9}] \
        "pfet vth 0.8..1.1" [expr {[kit::get pfet tt 27 2 vth] > 0.8 && [kit::get pfet tt 27 2 vth] < 1.1}] \
        "rsh ~2000"         [expr {$rsh > 1600 && $rsh < 2400}] \
        "rsh ll < tt < hh"  [expr {[kit::get xhigh rsh ll] < $rsh && $rsh < [kit::get xhigh rsh hh]}] \
        "carea ~2e-3"       [expr {abs([kit::get mim carea] - 2e-3) < 0.5e-3}]] {
        puts "[expr {$ok ? {ok  } : {WARN}}] $what"
    }
}

# ---------------------------------------------------------------- main

proc km::main {argv} {
    variable rundir; variable maxjobs; variable corners; variable res_corners
    set out [expr {[llength $argv] ? [lindex $argv 0] : "build/kit/kit.tcl"}]
    set rundir [file join [file dirname $out] runs]
    file mkdir $rundir
    set maxjobs [expr {[info exists ::env(KIT_JOBS)] ? $::env(KIT_JOBS) : 0}]
    if {$maxjobs < 1} { if {[catch {exec nproc} maxjobs]} { set maxjobs 2 } }
    set t0 [clock milliseconds]
    # tt MOS first: the mismatch decks take their gate bias from it
    add mos_tt [list km::mos_deck tt]
    add mc_nfet [list km::mc_deck nfet] mos_tt
    add mc_pfet [list km::mc_deck pfet] mos_tt
    foreach c [lrange $corners 1 end] { add mos_$c [list km::mos_deck $c] }
    foreach c $res_corners { add rescap_$c [list km::rescap_deck $c] }
    puts "\[kit\] [llength $km::jobs] ngspice runs, $maxjobs at once, folders in $rundir"
    run_all
    write_kit $out "tclsh analysis/kit_measure.tcl [join $argv]"
    puts "\[kit\] wrote $out"
    report $out
    puts [format "\[kit\] total %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {km::main $argv} err]} {
        puts stderr "kit_measure: $err"
        exit 1
    }
}
