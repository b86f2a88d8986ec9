# The list of figures not yet met (spec/unmet.tcl): reading it, judging a row against it,
# and printing it. The checker (verify/check.tcl) sources this file; .ci/run and make test
# call it directly.
#   tclsh verify/unmet.tcl print                 the list, as a block (end of make test)
#   tclsh verify/unmet.tcl readme                the README's status block, from the list
#   tclsh verify/unmet.tcl ci-time SECONDS ?CORES?   hold the CI wall time against row ci_time
# Rules (the guide's sign-off honesty):
#   - a miss that is listed is printed, not failed; a miss not listed fails;
#   - a listed row that passes fails ("stale: remove it");
#   - a listed row that measures worse than its listed worst by more than a tenth of the
#     miss (or of the limit, if larger) fails: the list excuses the figure it names, not
#     whatever a later change or a planted fault makes of it.
if {![info exists ::unmet_root]} { set ::unmet_root [file normalize [file join [file dirname [info script]] ..]] }
if {![namespace exists ::spec]} { source [file join $::unmet_root spec spec.tcl] }

namespace eval unmet {
    variable file [file join $::unmet_root spec unmet.tcl]
    variable entries {}      ;# list of dicts: row cell worst cond target closes
}

# The entry command spec/unmet.tcl is written in
proc unmet::entry {row args} {
    variable entries
    set e [dict create row $row cell "" worst "" cond "" target "" closes ""]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $e $k]} { error "spec/unmet.tcl: entry $row: unknown field '$k' (fields: [dict keys $e])" }
        dict set e $k $v
    }
    if {$row ni [spec::ids all]} { error "spec/unmet.tcl: entry '$row' is not a row of spec/spec.tcl (rows: [spec::ids all])" }
    if {[spec::get $row op] eq "report"} { error "spec/unmet.tcl: row $row has no limit (op report): nothing to miss" }
    foreach k {cell worst cond target closes} {
        if {[string trim [dict get $e $k]] eq ""} { error "spec/unmet.tcl: entry $row: field '$k' is empty (each entry names the cell, the measured worst, its condition, the make target that measured it and what will close it)" }
    }
    if {![string is double -strict [dict get $e worst]]} { error "spec/unmet.tcl: entry $row: worst '[dict get $e worst]' is not a number" }
    if {[spec::passes $row [dict get $e worst]]} {
        error "spec/unmet.tcl: entry $row lists worst [dict get $e worst] [spec::get $row unit], which meets the limit [spec::get $row op] [spec::get $row limit]: a met figure is not listed"
    }
    foreach o $entries {
        if {[dict get $o row] eq $row && [dict get $o cell] eq [dict get $e cell]} { error "spec/unmet.tcl: row $row of cell [dict get $e cell] is listed twice" }
    }
    lappend entries $e
}

proc unmet::load {{file ""}} {
    variable entries
    if {$file eq ""} { set file $unmet::file }
    set entries {}
    if {![file exists $file]} { error "$file missing: the list of figures not yet met must exist (it may hold no entry)" }
    namespace eval ::unmet [list source $file]
    return $entries
}

# The entry of a row and cell, or ""
proc unmet::find {row cell} {
    variable entries
    foreach e $entries { if {[dict get $e row] eq $row && [dict get $e cell] eq $cell} { return $e } }
    return ""
}

# How much worse than its listed worst a listed figure may measure before it fails
proc unmet::tolerance {e} {
    set lim [spec::get [dict get $e row] limit]
    expr {0.1 * max(abs($lim), abs([dict get $e worst] - $lim))}
}

# Judge one measured worst of a row and cell against the list. Returns {verdict why}:
#   ok        meets the limit and is not listed
#   listed    misses, and the list names it (within its tolerance)
#   stale     meets the limit but is listed
#   worse     misses worse than the list says
#   fail      misses and is not listed
proc unmet::judge {row cell worst} {
    set e [unmet::find $row $cell]
    set passes [spec::passes $row $worst]
    if {$e eq ""} {
        if {$passes} { return {ok ""} }
        return [list fail "not on the list of figures not yet met (spec/unmet.tcl): fix it, or list it with what will close it"]
    }
    if {$passes} {
        return [list stale "listed in spec/unmet.tcl but meets the limit now ([format %.4g $worst] [spec::get $row unit]): stale, remove it"]
    }
    set lw [dict get $e worst]
    set worse [expr {[spec::get $row op] eq "<=" ? $worst - $lw : $lw - $worst}]
    if {$worse > [unmet::tolerance $e]} {
        return [list worse [format "measures %.4g %s, worse than the %.4g listed in spec/unmet.tcl (tolerance %.3g): find what changed, or update the entry" \
                                $worst [spec::get $row unit] $lw [unmet::tolerance $e]]]
    }
    return [list listed "on the list of figures not yet met"]
}

# The list as a block of text; now: optional dict "row cell" -> measured worst in this run
proc unmet::block {{now {}}} {
    variable entries
    set L [list "Figures not yet met (spec/unmet.tcl): [llength $entries] row(s); no release is cut while it holds one"]
    if {![llength $entries]} { lappend L "  (none)"; return [join $L \n] }
    lappend L [format "  %-15s %-12s %-12s %-26s %-10s %s" row cell limit "listed worst (condition)" "this run" "closed by"]
    foreach e $entries {
        set row [dict get $e row]
        set key [list $row [dict get $e cell]]
        set here [expr {[dict exists $now $key] ? [format %.4g [dict get $now $key]] : "-"}]
        lappend L [format "  %-15s %-12s %-12s %-26s %-10s %s" $row [dict get $e cell] \
            "[spec::get $row op] [spec::get $row limit] [spec::get $row unit]" \
            "[dict get $e worst] ([dict get $e cond])" $here [dict get $e closes]]
    }
    lappend L "  (listed worst measured by the target named in each entry; '-': not measured in this run)"
    join $L \n
}

# The README's status block (markdown), made from the list
proc unmet::readme {} {
    variable entries
    set L [list "<!-- unmet: made by 'tclsh verify/unmet.tcl readme' from spec/unmet.tcl; tests/unmet.test holds it current -->"]
    lappend L "| row | cell | limit | measured worst (condition) | measured by | closed by |" "|---|---|---|---|---|---|"
    foreach e $entries {
        set row [dict get $e row]
        lappend L "| $row | [dict get $e cell] | [spec::get $row op] [spec::get $row limit] [spec::get $row unit] | [dict get $e worst] ([dict get $e cond]) | `[dict get $e target]` | [dict get $e closes] |"
    }
    lappend L "<!-- /unmet -->"
    join $L \n
}

# The CI wall time against the project row ci_time. The row is held on 2 cores (the
# brief's condition); on another core count the time is printed and not judged.
proc unmet::ci_time {seconds cores} {
    set min [expr {$seconds / 60.0}]
    set line [format "CI wall time %d s (%.1f min) on %d cores; row ci_time: %s %s %s on 2 cores" \
                  $seconds $min $cores [spec::get ci_time op] [spec::get ci_time limit] [spec::get ci_time unit]]
    if {$cores != 2} { return [list 0 "$line: not judged here (held on 2 cores only: taskset -c 0,1 bash .ci/run)"] }
    lassign [unmet::judge ci_time flow $min] v why
    switch $v {
        ok     { return [list 0 "$line: met"] }
        listed { return [list 0 "$line: not met, on the list of figures not yet met"] }
        default { return [list 1 "$line: $why"] }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        unmet::load
        switch -- [lindex $argv 0] {
            print  { puts "\n[unmet::block]"; set rc 0 }
            readme { puts [unmet::readme]; set rc 0 }
            ci-time {
                set cores [expr {[llength $argv] > 2 ? [lindex $argv 2] : [exec nproc]}]
                lassign [unmet::ci_time [lindex $argv 1] $cores] rc msg
                puts $msg
            }
            default { error "usage: tclsh verify/unmet.tcl print | readme | ci-time SECONDS ?CORES?" }
        }
    } msg]} { puts stderr "verify/unmet.tcl: $msg"; exit 2 }
    exit $rc
}
