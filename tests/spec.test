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

test spec-8 {an unknown row is an error naming the rows} -body {
    spec::get nosuchrow limit
} -returnCodes error -match glob -result {*no row 'nosuchrow'*}

cleanupTests
