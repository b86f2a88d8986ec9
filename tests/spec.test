# The specification table (spec/spec.tcl): every row of the statement of work stays,
# every revision carries its reason, the statement's figure is kept beside each row, no
# limit is looser than the figure the statement gives, and the pass/fail logic holds a
# missing or NaN value as a failure.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec spec.tcl]

# The statement of work's table (requirement 2) and requirement 4's FFT limit
set sow_rows {range amp_err asym rout compliance edge_5u supply_ratio standby noise_5u noise_100u area fft_h3 fft_h5}

test spec-1 {every row of the statement's table is present} -body {
    lmap r $sow_rows { expr {$r in [spec::ids] ? "ok" : "missing $r"} }
} -result [lrepeat [llength $sow_rows] ok]

test spec-2 {every revised row carries a written reason} -body {
    set bad {}
    foreach id [spec::ids] {
        if {[spec::get $id revised] && [string length [spec::get $id reason]] < 40} { lappend bad $id }
    }
    set bad
} -result {}

test spec-3 {the statement's figure, with its requirement number, is kept beside every row} -body {
    set bad {}
    foreach id [spec::ids all] {
        set s [spec::get $id sow]
        if {$id in $sow_rows && ![regexp {^req\. [0-9]: } $s]} { lappend bad "$id: '$s'" }
        if {$id ni $sow_rows && ![regexp {^(req\. [0-9]: |- \(req\. [0-9] |CI clause: )} $s]} { lappend bad "$id: '$s'" }
    }
    set bad
} -result {}

test spec-4 {the statement's limits stand where it gives a number} -body {
    list [spec::get amp_err limit] [spec::get asym limit] [spec::get rout limit] [spec::get edge_5u limit] \
         [spec::get supply_ratio limit] [spec::get standby limit] [spec::get noise_5u limit] \
         [spec::get noise_100u limit] [spec::get area limit] [spec::get fft_h3 limit] [spec::get fft_h5 limit]
} -result {5.0 1.0 1.0 50.0 1.5 10.0 5.0 30.0 0.06 -40.0 -40.0}

test spec-5 {a revision without a reason is refused} -body {
    spec::row bogus_row -name x -op <= -limit 1 -revised 1
} -returnCodes error -match glob -result {*revised but gives no reason*}

test spec-6 {an unknown field is refused, naming the row} -body {
    spec::row bogus2 -nmae x
} -returnCodes error -match glob -result {*bogus2*unknown field*}

test spec-7 {pass/fail: limits both ways, NaN and missing never pass} -body {
    list [spec::passes amp_err 4.99] [spec::passes amp_err 5.01] [spec::passes rout 1.2] [spec::passes rout 0.9] \
         [spec::passes amp_err nan] [spec::passes amp_err ""] [spec::passes fft_h3 -41] [spec::passes fft_h3 -39]
} -result {1 0 1 0 0 0 1 0}

# The figures the statement of work gives (requirements 2 and 4, the CI clause), written
# out here apart from spec/spec.tcl, and every row that holds one of them. A row may be
# tighter than its figure, never looser.
set sow_figures {
    amplitude {<= 5.0  {amp_err gain_abs amp_abs settle_1m_5u settle_1m_100u}}
    asymmetry {<= 1.0  {asym}}
    rout      {>= 1.0  {rout zout_100k}}
    edges     {<= 50.0 {edge_5u edge_100u}}
    supply    {<= 1.5  {supply_ratio}}
    standby   {<= 10.0 {standby}}
    noise_5u  {<= 5.0  {noise_5u}}
    noise_100u {<= 30.0 {noise_100u}}
    area      {<= 0.06 {area}}
    h3        {<= -40.0 {fft_h3}}
    h5        {<= -40.0 {fft_h5}}
    ci        {<= 60.0 {ci_time ci_margin}}
}
# rows looser than the statement's figure, from a dict id -> {op limit}
proc looser {limits} {
    set bad {}
    dict for {what f} $::sow_figures {
        lassign $f op fig ids
        foreach id $ids {
            if {![dict exists $limits $id]} { lappend bad "$id: missing ($what)"; continue }
            lassign [dict get $limits $id] rop lim
            if {$rop ne $op} { lappend bad "$id: op $rop, the statement's $what is $op $fig"; continue }
            if {$op eq "<=" ? $lim > $fig : $lim < $fig} { lappend bad "$id: $op $lim, looser than the statement's $what $op $fig" }
        }
    }
    return $bad
}
proc limits_now {} {
    set d [dict create]
    foreach id [spec::ids all] { dict set d $id [list [spec::get $id op] [spec::get $id limit]] }
    return $d
}

test spec-9 {no row is looser than the figure the statement of work gives it} -body {
    looser [limits_now]
} -result {}

test spec-9.1 {spec-9 fails on one row just past its figure, either side, while the rest pass} -body {
    set l {}
    foreach {id v} {gain_abs 5.01 asym 1.001 zout_100k 0.999 edge_100u 50.01 area 0.0601 fft_h5 -39.99 ci_time 60.1 ci_margin 60.1} {
        set d [limits_now]
        dict set d $id [list [spec::get $id op] $v]
        lappend l [llength [looser $d]] [string match "$id:*looser*" [lindex [looser $d] 0]]
    }
    # a tighter limit is allowed; a missing row or a turned op is not
    set d [limits_now]; dict set d rout {>= 2.0}
    lappend l [llength [looser $d]]
    set d [limits_now]; dict unset d noise_5u
    lappend l [looser $d]
    set d [limits_now]; dict set d standby {>= 10.0}
    lappend l [llength [looser $d]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 {{noise_5u: missing (noise_5u)}} 1}

test spec-9.2 {the short Monte Carlo runs the statement's 20 to 60 runs, and make uses spec/spec.tcl's count} -body {
    set fh [open [file join $root Makefile]]; set mk [read $fh]; close $fh
    list [expr {$spec::mc_runs_short >= 20 && $spec::mc_runs_short <= 60}] [expr {$spec::mc_runs_long > 60}] \
        [regexp -line {^MC_RUNS_CI \?= .*spec::mc_runs_short} $mk] [regexp -line {^MC_RUNS \?= .*spec::mc_runs_long} $mk] \
        [regexp -- {-runs \$\(MC_RUNS_CI\)} $mk]
} -result {1 1 1 1 1}

test spec-9.3 {a row added after milestone 1 without a reason, or with an unknown 'at', is refused} -body {
    list [catch {spec::row bogus3 -name x -op <= -limit 1 -at "after milestone 1"} m1] [string match "*bogus3*added after milestone 1*no reason*" $m1] \
         [catch {spec::row bogus4 -name x -op <= -limit 1 -at "issue 11" -reason "some reason"} m2] [string match "*bogus4*'at'*" $m2]
} -result {1 1 1 1}

test spec-10 {the condition sets: typ is the nominal point; short holds typical and the conditions the issue names; pex is within short} -body {
    set short [dict get $spec::sets short]
    list [dict get $spec::sets typ] [lindex $short 0] \
         [lmap c {{ll 5.0 0} {hh 3.0 40} {sf 5.0 0}} { expr {$c in $short} }] \
         [lmap c [dict get $spec::sets pex] { expr {$c in $short} }]
} -result {{{tt 3.3 27}} {tt 3.3 27} {1 1 1} {1 1 1 1}}

test spec-11 {short_extra names real benches, conditions of the sweep's ranges and rows of the bench} -body {
    set bad {}
    set benches [lsort -unique [lmap id [spec::ids] { spec::get $id bench }]]
    dict for {b l} $spec::short_extra {
        if {$b ni $benches} { lappend bad "bench $b" }
        foreach e $l {
            lassign $e c v t rows
            if {$c ni $spec::corners || $v ni $spec::vdd_range || $t ni $spec::temps} { lappend bad "$b: $e" }
            if {![llength $rows]} { lappend bad "$b: $e names no row it holds" }
            foreach r $rows { if {$r ni [spec::ids] || [spec::get $r bench] ne $b} { lappend bad "$b: $e: $r is not a row of bench $b" } }
        }
    }
    set bad
} -result {}

# The short form is chosen from the full sweep (reports/corners.md, made by make corners):
# each gated row there is held by a condition the short form runs for its bench (set
# short plus short_extra), within 1 % of the limit (or of the miss) of the sweep's worst.
test spec-ci {every gated row of reports/corners.md is held by a condition of its bench's short form} -body {
    set fh [open [file join $root reports corners.md]]; set text [read $fh]; close $fh
    set rows 0; set bad {}
    foreach line [split $text \n] {
        set f [lmap x [split $line |] { string trim $x }]
        if {[llength $f] < 9 || [lindex $f 1] ni [spec::ids]} continue
        incr rows
        lassign [lrange $f 1 7] id b - worst cond held within
        if {[spec::get $id op] eq "report"} continue
        if {$b ne [spec::get $id bench]} { lappend bad "$id: bench $b, spec says [spec::get $id bench]"; continue }
        if {![regexp {^(\w+)/([0-9.]+)V/(-?[0-9.]+)C \((\S+)\)$} $held -> c v t hv]} { lappend bad "$id: not held ($held, $within)"; continue }
        # the set's conditions, and the bench's extra conditions run for this row
        set short [dict get $spec::sets short]
        if {[dict exists $spec::short_extra $b]} {
            foreach e [dict get $spec::short_extra $b] { if {$id in [lindex $e 3]} { lappend short [lrange $e 0 2] } }
        }
        set hit 0
        foreach e $short {
            lassign $e ec ev et
            if {$ec eq $c && $et == $t && ($b eq "compliance" || $ev == $v)} { set hit 1 }
        }
        set tol [expr {0.01 * max(abs([spec::get $id limit]), abs($worst - [spec::get $id limit]))}]
        if {!$hit} { lappend bad "$id: held by $c/${v}V/${t}C, which the short form of $b does not run" }
        if {abs($hv - $worst) > $tol * 1.001} { lappend bad "$id: short form's $hv against the sweep's $worst" }
    }
    list [expr {$rows >= 20}] $bad
} -result {1 {}}

test spec-8 {an unknown row is an error naming the rows} -body {
    spec::get nosuchrow limit
} -returnCodes error -match glob -result {*no row 'nosuchrow'*}

cleanupTests
