# Shared ngspice runner: every bench and the kit measurement go through here,
# so the run folder, the .spiceinit and the error messages are made one way.
namespace eval ngspice {
    variable kitlib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The .lib line for a section of the kit's library (tt, ss, ll, tt_mm, mc ...). Runs read
# it through ngspice::section_lib, a file holding that one section of the kit's combined
# library; ADIMPA_FULL_KIT_LIB=1 reads the kit's file itself.
proc ngspice::libline {section} {
    variable kitlib
    if {![file exists $kitlib]} {
        error "model file $kitlib not found: set PDK_ROOT to the kit (run 'make setup')"
    }
    if {[info exists ::env(ADIMPA_FULL_KIT_LIB)] && $::env(ADIMPA_FULL_KIT_LIB) eq "1"} {
        return ".lib \"$kitlib\" $section"
    }
    return ".lib \"[ngspice::section_lib $section]\" $section"
}

# Why: given '.lib FILE SECTION', ngspice reads the include files of every section of FILE,
# and the kit's combined library has 19 sections that each include models_fet.spice (2 MB,
# the binned models of every transistor of the kit): 7 s of every run went to that, against
# 0.2 s for one section's files, and make test starts several hundred runs. The section
# file holds the kit's section as the kit writes it, line for line, with each include's
# path made absolute to the kit's folder: every model file is read where it lies in the
# kit, none is copied. tests/models.test holds the numbers identical to the kit's own
# library. Written under build/models, rewritten only when its text changes.
proc ngspice::section_text {section} {
    variable kitlib
    set fh [open $kitlib]; set text [read $fh]; close $fh
    set body ""; set in 0; set found 0
    foreach line [split $text \n] {
        if {!$in && [regexp -nocase "^\\.lib\\s+[string map {. \\.} $section]\\s*\$" $line]} { set in 1; set found 1 }
        if {$in} {
            if {[regexp -nocase {^(\.include\s+)"?([^"\s]+)"?\s*$} $line -> kw p]} {
                set line "$kw\"[file join [file dirname $kitlib] $p]\""
            }
            append body $line \n
            if {[regexp -nocase "^\\.endl\\M" $line]} break
        }
    }
    if {!$found} { error "no section '$section' in $kitlib (sections: [ngspice::sections])" }
    if {![string match -nocase "*\n.endl*" \n$body]} { error "section '$section' of $kitlib has no .endl" }
    return "* section $section of $kitlib, its includes where they lie (lib/ngspice.tcl)\n$body"
}
proc ngspice::sections {} {
    variable kitlib
    set fh [open $kitlib]; set text [read $fh]; close $fh
    lmap {- s} [regexp -all -inline -line -nocase {^\.lib\s+(\S+)\s*$} $text] { set s }
}
proc ngspice::section_lib {section} {
    variable root
    set text [ngspice::section_text $section]
    set dir [file join $root build models]
    set f [file join $dir sky130.$section.lib.spice]
    if {[file exists $f]} {
        set fh [open $f]; set have [read $fh]; close $fh
        if {$have eq $text} { return $f }
    }
    file mkdir $dir
    # atomically: a run started in parallel must never read a half-written file
    set tmp $f.[pid].[clock microseconds]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $f
    return $f
}

# Write the .spiceinit the kit asks for (HSPICE compatibility, no model check), with one
# thread per run: the benches run several decks at once on the machine's cores, and
# ngspice's default of two threads would oversubscribe them.
# Written once and atomically (temporary file, then rename): a run already
# started in the same folder must never read a half-written .spiceinit, or it
# parses the kit without HSPICE mode and fails (seen: BSIM4 'Vsat not positive').
proc ngspice::prepare_dir {dir} {
    file mkdir $dir
    set want "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set f [file join $dir .spiceinit]
    if {[file exists $f]} {
        set fh [open $f]; set have [read $fh]; close $fh
        if {$have eq $want} return
    }
    set tmp $f.[pid].[clock microseconds]
    set fh [open $tmp w]; puts -nonewline $fh $want; close $fh
    file rename -force $tmp $f
}

# Decide whether a finished run failed: an Error line, an aborted analysis,
# or a non-zero exit without any output that explains it. Errors name the deck
# and say how to rerun it by hand.
proc ngspice::check {deck dir out {exitcode 0}} {
    set how "(rerun by hand: cd $dir && ngspice -b [file tail $deck])"
    # An overflow inside the kit resistor's behavioural source while gmin stepping
    # searches for an operating point is reported as an Error line, but ngspice
    # recovers and goes on; it is fatal only together with an aborted analysis.
    foreach line [regexp -all -inline -line {^(?:Error|ERROR).*$} $out] {
        if {[regexp {out of range for \^} $line] && ![string match "*simulation(s) aborted*" $out]} continue
        error "ngspice failed on $deck: $line\n$how"
    }
    if {[string match "*simulation(s) aborted*" $out]} {
        error "ngspice failed on $deck: simulation aborted\n$how"
    }
    if {$exitcode != 0} {
        set tail [join [lrange [split [string trimright $out] \n] end-5 end] \n]
        error "ngspice exited with code $exitcode on $deck:\n$tail\n$how"
    }
    return $out
}

# Run one deck in batch mode inside its own folder; return stdout.
# A deck that ngspice rejects stops the caller with the deck's name in the error.
proc ngspice::run {deck {dir ""}} {
    if {$dir eq ""} { set dir [file dirname $deck] }
    prepare_dir $dir
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] 2>@1} out opts]
    cd $here
    set code 0
    if {$rc} {
        # exec also fails when ngspice only wrote to stderr; only a real exit code counts
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } elseif {[lindex $ec 0] ne "NONE"} {
            error "could not run ngspice on $deck: $out"
        }
    }
    return [check $deck $dir $out $code]
}

# Read name=value pairs that a deck printed with 'echo RESULT name=value'
# (one or several pairs per line); returns a dict.
proc ngspice::results {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {![regexp {^RESULT\s+(.*)$} $line -> rest]} continue
        foreach {- k v} [regexp -all -inline {([^\s=]+)\s*=\s*(\S*)} $rest] {
            dict set d $k $v
        }
    }
    return $d
}

# tclsh lib/ngspice.tcl libline SECTION: the .lib line a deck written by a shell script uses
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "libline" || [llength $argv] != 2} { puts stderr "usage: tclsh lib/ngspice.tcl libline SECTION"; exit 2 }
    if {[catch {puts [ngspice::libline [lindex $argv 1]]} msg]} { puts stderr "lib/ngspice.tcl: $msg"; exit 1 }
}
