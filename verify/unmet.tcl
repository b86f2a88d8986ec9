# The list of what is not yet met or built (spec/unmet.tcl): reading it, judging against
# it, and printing it. The checker (verify/check.tcl) and the unit-test runner
# (tests/all.tcl) source this file; make test and .ci/run call it directly.
#   tclsh verify/unmet.tcl print ?-ledger DIR?      the list, as a block (end of make test); with
#                                                   -ledger, the planted-fault entries are judged
#                                                   against the checks of the run (stale ones fail)
#   tclsh verify/unmet.tcl readme                   the README's status block, from the list
#   tclsh verify/unmet.tcl fault-listed NAME  exit 0 if an unbuilt entry names planted fault NAME
#   tclsh verify/unmet.tcl ci-time SECONDS ?CORES?  hold the CI wall time against rows ci_time and ci_margin (a
#                                                   check in the ledger CHECKS_FILE, where judged)
#   ... ?-unmet FILE?                               any of these with another list than spec/unmet.tcl
#
# Four kinds of entry, each printed with its kind:
#   miss        a row measured past its limit. Listed: printed, not failed. A miss not
#               listed fails; a listed row that now passes fails ("stale: remove it"); a
#               listed row measured worse than its entry by more than a tenth of the miss
#               (or of the limit, if larger) fails.
#   unmeasured  rows not measured where the specification asks for them (a view, a
#               condition set, a rival). Stale, and failed, once every row named holds a
#               number at every condition of the set (and Monte Carlo runs, with -mc 1).
#   unbuilt     a cell, option or planted fault not built yet. -cell NAME: stale once the
#               cell's schematic (netlist/*/NAME.spice) exists and every figure measured on
#               it passes; -fault NAME: stale once the run's checks (verify/ledger.tcl)
#               hold a caught planted fault of that name.
#   failing     a test case that fails (tests/all.tcl): it stays in the suite and on the
#               list, does not fail CI, and fails as stale once it passes.
# The list is empty only when everything is built and met; no release is cut while it
# holds an entry. An entry says in words what closes it.
if {![info exists ::unmet_root]} { set ::unmet_root [file normalize [file join [file dirname [info script]] ..]] }
if {![namespace exists ::spec]} { source [file join $::unmet_root spec spec.tcl] }

namespace eval unmet {
    variable file [file join $::unmet_root spec unmet.tcl]
    variable entries {}      ;# list of dicts: kind id + the kind's fields
    variable loading ""      ;# the file being read (for messages)
    # kind -> {required fields} {optional fields with defaults}
    variable kinds [dict create \
        miss       {{cell worst cond target closes} {}} \
        unmeasured {{rows cell conds target closes} {mc 0}} \
        unbuilt    {{what closes} {cell "" fault ""}} \
        failing    {{file closes} {}}]
}

# ---------------------------------------------------------------- the list's commands
# (spec/unmet.tcl is sourced in namespace unmet: each kind is a command of that name)
proc unmet::Bad {id msg} {
    variable loading
    error "$loading: entry '$id': $msg"
}

proc unmet::Entry {kind id argv} {
    variable kinds; variable entries
    lassign [dict get $kinds $kind] need opt
    if {[string trim $id] eq "" || [string index $id 0] eq "-"} { unmet::Bad $id "a $kind entry starts with its name (a row, a test or an option), then -field value pairs" }
    if {[llength $argv] % 2} { unmet::Bad $id "fields come in -name value pairs; one has no value" }
    set e [dict create kind $kind id $id {*}$opt]
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {$k ni $need && ![dict exists $opt $k]} { unmet::Bad $id "unknown field '-$k' for a $kind entry (fields: [lmap f [concat $need [dict keys $opt]] {string cat - $f}])" }
        dict set e $k $v
    }
    foreach k $need {
        if {![dict exists $e $k] || [string trim [dict get $e $k]] eq ""} {
            unmet::Bad $id "field -$k is missing or empty (a $kind entry needs [lmap f $need {string cat - $f}])"
        }
    }
    if {[regexp -nocase {\missue\s*#?[0-9]+} [dict get $e closes]]} {
        unmet::Bad $id "-closes names an issue number: say in words what closes it"
    }
    foreach o $entries {
        if {[dict get $o kind] eq $kind && [dict get $o id] eq $id && [dict get $o [unmet::key $kind]] eq [dict get $e [unmet::key $kind]]} {
            unmet::Bad $id "listed twice"
        }
    }
    return $e
}
# the field that, with the name, tells two entries of a kind apart
proc unmet::key {kind} { expr {$kind in {miss unmeasured} ? "cell" : "id"} }

proc unmet::miss {row args} {
    variable entries
    set e [unmet::Entry miss $row $args]
    if {$row ni [spec::ids all]} { unmet::Bad $row "not a row of spec/spec.tcl (rows: [spec::ids all]); use unmeasured, unbuilt or failing for what is not a row" }
    if {[spec::get $row op] eq "report"} { unmet::Bad $row "row $row has no limit (op report): nothing to miss" }
    if {![string is double -strict [dict get $e worst]] || [string match -nocase *nan* [dict get $e worst]]} {
        unmet::Bad $row "-worst '[dict get $e worst]' is not a number: give the figure the target measured, in [spec::get $row unit]"
    }
    if {[spec::passes $row [dict get $e worst]]} {
        unmet::Bad $row "-worst [dict get $e worst] [spec::get $row unit] meets the limit [spec::get $row op] [spec::get $row limit]: a met figure is not listed"
    }
    lappend entries $e
}

proc unmet::unmeasured {id args} {
    variable entries
    set e [unmet::Entry unmeasured $id $args]
    foreach r [dict get $e rows] {
        if {$r ni [spec::ids]} { unmet::Bad $id "-rows names '$r', not a cell row of spec/spec.tcl" }
    }
    if {![dict exists $spec::sets [dict get $e conds]]} { unmet::Bad $id "-conds '[dict get $e conds]' is not a condition set of spec/spec.tcl ([dict keys $spec::sets])" }
    if {[dict get $e mc] ni {0 1}} { unmet::Bad $id "-mc must be 0 or 1" }
    lappend entries $e
}

proc unmet::unbuilt {id args} {
    variable entries
    set e [unmet::Entry unbuilt $id $args]
    if {([dict get $e cell] eq "") == ([dict get $e fault] eq "")} {
        unmet::Bad $id "an unbuilt entry names either the cell it waits for (-cell) or the planted fault (-fault), one of them"
    }
    lappend entries $e
}

proc unmet::failing {id args} {
    variable entries
    set e [unmet::Entry failing $id $args]
    if {![regexp {^tests/[A-Za-z0-9_]+\.test$} [dict get $e file]]} { unmet::Bad $id "-file must be a test file tests/NAME.test" }
    if {![file exists [file join $::unmet_root [dict get $e file]]]} { unmet::Bad $id "-file [dict get $e file] does not exist" }
    lappend entries $e
}

# An unknown command in the list is an unknown kind
proc unmet::Unknown {cmd args} {
    variable loading; variable kinds
    error "$loading: unknown kind of entry '$cmd' (kinds: [dict keys $kinds]): write each entry as KIND NAME -field value ..."
}

proc unmet::load {{file ""}} {
    variable entries; variable loading
    if {$file eq ""} { set file $unmet::file }
    set entries {}
    set loading $file
    if {![file exists $file]} { error "$file missing: the list of what is not yet met or built must exist (it may hold no entry)" }
    set old [namespace eval ::unmet {namespace unknown}]
    namespace eval ::unmet {namespace unknown ::unmet::Unknown}
    set rc [catch {namespace eval ::unmet [list source $file]} msg opt]
    namespace eval ::unmet [list namespace unknown $old]
    if {$rc} { return -options $opt $msg }
    return $entries
}

# The entries of a kind
proc unmet::of {kind} {
    variable entries
    lmap e $entries { expr {[dict get $e kind] eq $kind ? $e : [continue]} }
}

# ---------------------------------------------------------------- judging
# The miss entry of a row and cell, or ""
proc unmet::find {row cell} {
    foreach e [unmet::of miss] { if {[dict get $e id] eq $row && [dict get $e cell] eq $cell} { return $e } }
    return ""
}

# How much worse than its listed worst a listed figure may measure before it fails
proc unmet::tolerance {e} {
    set lim [spec::get [dict get $e id] limit]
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

# The conditions of set name for a row's bench, as the results name them (tt/3.3V/27C)
proc unmet::conds_of {set row} {
    set l [dict get $spec::sets $set]
    set b [spec::get $row bench]
    # an extra condition of the short form counts for the rows it is run for
    if {$set eq "short" && [dict exists $spec::short_extra $b]} {
        foreach e [dict get $spec::short_extra $b] { if {$row in [lindex $e 3]} { lappend l [lrange $e 0 2] } }
    }
    lsort -unique [lmap c $l { lassign $c k v t; format %s/%.1fV/%dC $k $v $t }]
}

# An unmeasured entry against the results of its cell (dict row -> list of {cond value ...}).
# Returns {verdict why}: listed (something named is still not measured) or stale.
proc unmet::judge_unmeasured {e data} {
    set missing {}
    foreach r [dict get $e rows] {
        set have [expr {[dict exists $data $r] ? [lmap cv [dict get $data $r] {lindex $cv 0}] : {}}]
        foreach c [unmet::conds_of [dict get $e conds] $r] {
            if {$c ni $have} { lappend missing "$r@$c" }
        }
        if {[dict get $e mc] && ![llength [lsearch -all -glob $have mc:*]] && [spec::get $r bench] eq "dc"} { lappend missing "$r@mc" }
    }
    if {[llength $missing]} {
        return [list listed "[llength $missing] row/condition pair(s) not measured, e.g. [lindex $missing 0]"]
    }
    return [list stale "every row it names is now measured on [dict get $e cell] at set [dict get $e conds]: stale, remove the entry (the rows are judged as any other)"]
}

# An unbuilt entry. -cell: the cell's schematic and its results (dir of <cell>/*.tsv);
# -fault: the checks of the run (a list of ledger records {kind name verdict detail}).
# Returns {verdict why}: listed, or stale.
proc unmet::judge_unbuilt {e {results ""} {records {}}} {
    if {[dict get $e cell] ne ""} {
        set c [dict get $e cell]
        set views [glob -nocomplain [file join $::unmet_root netlist * $c.spice]]
        if {![llength $views]} { return [list listed "not built: no netlist/*/$c.spice"] }
        if {$results eq "" || ![llength [glob -nocomplain [file join $results $c *.tsv]]]} {
            return [list listed "built ([join [lmap v $views {file tail [file dirname $v]}] {, }]), not yet measured"]
        }
        foreach f [glob [file join $results $c *.tsv]] {
            set fh [open $f]; set lines [split [read $fh] \n]; close $fh
            foreach l $lines {
                lassign [split $l \t] row cond v
                if {$row in [spec::ids] && [spec::get $row op] ne "report" && ![spec::passes $row $v]} {
                    return [list listed "built, and $row misses at $cond ($v)"]
                }
            }
        }
        return [list stale "cell $c is built and every figure measured on it passes: stale, remove the entry"]
    }
    set f [dict get $e fault]
    foreach r $records {
        lassign $r kind name verdict
        if {$kind eq "fault" && [string match "*$f*" $name] && $verdict eq "pass"} {
            return [list stale "planted fault $f is built and caught ($name): stale, remove the entry"]
        }
    }
    return [list listed "not built: no caught planted fault named $f among the checks of this run"]
}

# ---------------------------------------------------------------- printing
# The list as a block of text. now: dict "row cell" -> measured worst in this run;
# verdicts: dict "kind id key" -> {verdict why} judged in this run.
proc unmet::block {{now {}} {verdicts {}}} {
    variable entries
    set L [list "The list of what is not yet met or built (spec/unmet.tcl): no release is cut while it holds an entry"]
    if {![llength $entries]} { lappend L "  (none)" "0 listed"; return [join $L \n] }
    set n [dict create miss 0 unmeasured 0 unbuilt 0 failing 0]
    foreach kind {miss unmeasured unbuilt failing} {
        set es [unmet::of $kind]
        if {![llength $es]} continue
        dict set n $kind [llength $es]
        lappend L "" [dict get {miss "Rows measured past their limit (miss):" unmeasured "Rows not measured where the specification asks (unmeasured):" unbuilt "Cells, options and planted faults not built yet (unbuilt):" failing "Test cases that fail (failing):"} $kind]
        foreach e $es {
            set id [dict get $e id]
            switch $kind {
                miss {
                    set key [list $id [dict get $e cell]]
                    set here [expr {[dict exists $now $key] ? [format %.4g [dict get $now $key]] : "-"}]
                    lappend L [format "  miss        %-15s %-13s %-14s %-26s this run %-8s %s" $id [dict get $e cell] \
                        "[spec::get $id op] [spec::get $id limit] [spec::get $id unit]" "[dict get $e worst] ([dict get $e cond])" $here [dict get $e closes]]
                }
                unmeasured {
                    lappend L [format "  unmeasured  %-15s %-13s set %-6s rows %s%s: %s" $id [dict get $e cell] [dict get $e conds] \
                        [join [dict get $e rows] ,] [expr {[dict get $e mc] ? " + Monte Carlo" : ""}] [dict get $e closes]]
                }
                unbuilt {
                    set w [expr {[dict get $e cell] ne "" ? "cell [dict get $e cell]" : "fault [dict get $e fault]"}]
                    lappend L [format "  unbuilt     %-24s %-28s %s: %s" $id $w [dict get $e what] [dict get $e closes]]
                }
                failing {
                    lappend L [format "  failing     %-24s %-28s %s" $id [dict get $e file] [dict get $e closes]]
                }
            }
            set vk [list $kind $id [dict get $e [unmet::key $kind]]]
            if {[dict exists $verdicts $vk]} {
                lassign [dict get $verdicts $vk] v why
                if {$v ne "listed"} { lappend L "              ^ [string toupper $v]: $why" }
            }
        }
    }
    lappend L "" "[llength $entries] listed ([dict get $n miss] miss, [dict get $n unmeasured] unmeasured, [dict get $n unbuilt] unbuilt, [dict get $n failing] failing)"
    join $L \n
}

# The README's status block (markdown), made from the list
proc unmet::readme {} {
    variable entries
    set L [list "<!-- unmet: made by 'tclsh verify/unmet.tcl readme' from spec/unmet.tcl; tests/unmet.test holds it current -->"]
    lappend L "| kind | entry | cell, view or file | limit | listed worst (condition) or what | measured by | closed by |" "|---|---|---|---|---|---|---|"
    foreach e $entries {
        set id [dict get $e id]
        switch [dict get $e kind] {
            miss { lappend L "| miss | $id | [dict get $e cell] | [spec::get $id op] [spec::get $id limit] [spec::get $id unit] | [dict get $e worst] ([dict get $e cond]) | `[dict get $e target]` | [dict get $e closes] |" }
            unmeasured { lappend L "| unmeasured | $id | [dict get $e cell] | set [dict get $e conds] | rows [join [dict get $e rows] {, }][expr {[dict get $e mc] ? " + Monte Carlo" : ""}] | `[dict get $e target]` | [dict get $e closes] |" }
            unbuilt { lappend L "| unbuilt | $id | [expr {[dict get $e cell] ne "" ? "cell [dict get $e cell]" : "fault [dict get $e fault]"}] | - | [dict get $e what] | - | [dict get $e closes] |" }
            failing { lappend L "| failing | $id | [dict get $e file] | - | a test case that fails | `make unit` | [dict get $e closes] |" }
        }
    }
    lappend L "<!-- /unmet -->"
    join $L \n
}

# The CI wall time against the project rows of bench ci (ci_time: every run; ci_margin:
# runs on its -cores). Returns a list of {row rc message verdict}, verdict none where the
# row is not judged at this core count.
proc unmet::ci_rows {seconds cores} {
    set min [expr {$seconds / 60.0}]
    set out {}
    foreach row [spec::ids project] {
        if {[spec::get $row bench] ne "ci"} continue
        set need [spec::get $row cores]
        set line [format "CI wall time %d s (%.1f min) on %d cores; row %s: %s %s %s%s" $seconds $min $cores $row \
                      [spec::get $row op] [spec::get $row limit] [spec::get $row unit] [expr {$need ne "" ? " on $need cores" : ""}]]
        if {$need ne "" && $cores != $need} {
            lappend out [list $row 0 "$line: not judged here (held on $need cores: taskset -c 0,1 bash .ci/run)" none]
            continue
        }
        lassign [unmet::judge $row flow $min] v why
        switch $v {
            ok     { lappend out [list $row 0 "$line: met" pass] }
            listed { lappend out [list $row 0 "$line: not met, on the list of figures not yet met" listed] }
            default { lappend out [list $row 1 "$line: $why" fail] }
        }
    }
    if {![llength $out]} { error "spec/spec.tcl has no project row of bench ci: nothing holds the CI time" }
    return $out
}

# make test's closing print: the planted-fault entries judged against the run's checks
# (DIR: its ledgers), each stale one a failed check; returns {rc text}
proc unmet::print_run {ledger_dir} {
    set records {}
    if {$ledger_dir ne ""} {
        # at the global level: sourced here it would land in namespace unmet
        if {![namespace exists ::ledger]} { namespace eval :: [list source [file join $::unmet_root verify ledger.tcl]] }
        foreach f [lsort [glob -nocomplain -directory $ledger_dir *.tsv]] { lappend records {*}[ledger::load_file $f] }
    }
    set verdicts [dict create]; set rc 0
    foreach e [unmet::of unbuilt] {
        if {[dict get $e fault] ne "" && $ledger_dir eq ""} continue
        set v [unmet::judge_unbuilt $e [file join $::unmet_root build results] $records]
        dict set verdicts [list unbuilt [dict get $e id] [dict get $e id]] $v
        if {[lindex $v 0] eq "stale"} {
            set rc 1
            if {[namespace exists ::ledger]} { ledger::record flow "list entry [dict get $e id]" fail [lindex $v 1] }
        }
    }
    if {[namespace exists ::ledger]} { ledger::record flow "the list loads and no unbuilt entry is stale" [expr {$rc ? "fail" : "pass"}] "[llength $unmet::entries] entries" }
    list $rc [unmet::block {} $verdicts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        # -unmet FILE (last two words): another list than spec/unmet.tcl (the tests' own)
        if {[lindex $argv end-1] eq "-unmet"} { unmet::load [lindex $argv end]; set argv [lrange $argv 0 end-2] } else { unmet::load }
        switch -- [lindex $argv 0] {
            print  {
                set ledger ""
                if {[lindex $argv 1] eq "-ledger"} { set ledger [lindex $argv 2] } elseif {[llength $argv] > 1} { error "usage: print ?-ledger DIR?" }
                lassign [unmet::print_run $ledger] rc text
                puts "\n$text"
            }
            readme { puts [unmet::readme]; set rc 0 }
            ci-time {
                set secs [lindex $argv 1]
                if {![string is integer -strict $secs] || $secs < 0} { error "ci-time: '$secs' is not a number of seconds" }
                set cores [expr {[llength $argv] > 2 ? [lindex $argv 2] : [exec nproc]}]
                source [file join $::unmet_root verify ledger.tcl]
                set rc 0
                foreach r [unmet::ci_rows $secs $cores] {
                    lassign $r row rrc msg v
                    puts $msg
                    # a check of its own in the run's ledger, where it was judged
                    if {$v ne "none"} { ledger::record flow $row $v $msg }
                    if {$rrc} { set rc 1 }
                }
            }
            fault-listed {
                # exit 0 when an unbuilt entry names this planted fault (-fault), 1 when none
                # does: a recipe whose planted fault was not caught records it as listed only
                # then (handover/model/model.mk); the print judges the entry stale once caught
                if {[llength $argv] != 2 || [lindex $argv 1] eq ""} { error "usage: fault-listed NAME" }
                set rc 1
                foreach e [unmet::of unbuilt] {
                    if {[dict get $e fault] ne "" && [dict get $e fault] eq [lindex $argv 1]} { puts "listed: [dict get $e id]"; set rc 0 }
                }
            }
            default { error "usage: tclsh verify/unmet.tcl print ?-ledger DIR? | readme | ci-time SECONDS ?CORES? | fault-listed NAME" }
        }
    } msg]} {
        puts stderr "verify/unmet.tcl: $msg"
        if {[info exists ::env(CHECKS_FILE)] && [lindex $argv 0] eq "print"} {
            catch { source [file join $::unmet_root verify ledger.tcl]; ledger::record flow "the list loads" fail $msg }
        }
        exit 2
    }
    exit $rc
}
