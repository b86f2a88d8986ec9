# The specification table (spec/spec.tcl): every row of the brief stays, every
# revision carries its reason, the brief's figure is kept, and the pass/fail
# logic holds a missing or NaN value as a failure.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec spec.tcl]

# The brief's table (statement of work, requirement 2) and requirement 4's FFT limit
set brief_rows {range amp_err asym rout compliance edge_5u supply_ratio standby noise_5u noise_100u area fft_h3 fft_h5}

test spec-1 {every row of the brief's table is present} -body {
    lmap r $brief_rows { expr {$r in [spec::ids] ? "ok" : "missing $r"} }
} -result [lrepeat [llength $brief_rows] ok]

test spec-2 {every revised row carries a written reason} -body {
    set bad {}
    foreach id [spec::ids] {
        if {[spec::get $id revised] && [string length [spec::get $id reason]] < 40} { lappend bad $id }
    }
    set bad
} -result {}

test spec-3 {the brief's figure is kept beside every row} -body {
    lmap id $brief_rows { expr {[spec::get $id brief] ni {"" -}} }
} -result [lrepeat [llength $brief_rows] 1]

test spec-4 {the brief's limits stand where the brief gives a number} -body {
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

test spec-9 {limits that a revision moved stay within a factor 2 of the brief's figure} -body {
    # the brief's figure for the rows it gives a number, as spec-4 pins them
    list [spec::get gain_abs limit] [spec::get amp_abs limit] [spec::get settle_1m_5u limit] \
         [spec::get settle_1m_100u limit] [spec::get zout_100k limit] [spec::get zout_re limit] \
         [expr {[spec::get gain_abs limit] <= 2 * [spec::get amp_abs limit]}]
} -result {10.0 5.0 5.0 5.0 1.0 0.0 1}

test spec-10 {the condition sets: typ is the nominal point; short holds typical and the conditions the issue names; pex is within short} -body {
    set short [dict get $spec::sets short]
    list [dict get $spec::sets typ] [lindex $short 0] \
         [lmap c {{ll 5.0 0} {hh 3.0 40} {sf 5.0 0}} { expr {$c in $short} }] \
         [lmap c [dict get $spec::sets pex] { expr {$c in $short} }]
} -result {{{tt 3.3 27}} {tt 3.3 27} {1 1 1} {1 1 1 1}}

test spec-11 {short_extra names real benches and conditions of the sweep's ranges} -body {
    set bad {}
    set benches [lsort -unique [lmap id [spec::ids] { spec::get $id bench }]]
    dict for {b l} $spec::short_extra {
        if {$b ni $benches} { lappend bad "bench $b" }
        foreach e $l {
            lassign $e c v t
            if {$c ni $spec::corners || $v ni $spec::vdd_range || $t ni $spec::temps} { lappend bad "$b: $e" }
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
        set short [dict get $spec::sets short]
        if {[dict exists $spec::short_extra $b]} { lappend short {*}[dict get $spec::short_extra $b] }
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
