# Access to the generated kit numbers (build/kit/kit.tcl, made by
# analysis/kit_measure.tcl). The hand analysis reads every process number
# through kit::get so a missing or stale kit file fails with a clear message.
namespace eval ::kit {
    variable kit
    variable file ""
}

# Source the generated file; it defines the dict `kit`.
proc ::kit::load {file} {
    variable kit
    if {![file exists $file]} {
        error "kit file $file missing: run 'make kit'"
    }
    # source in a lambda's own scope: the file's `set kit ...` stays local
    set d [apply {{f} {
        source $f
        if {![info exists kit]} { error "kit file $f does not define the dict 'kit': run 'make kit'" }
        return $kit
    }} $file]
    set kit $d
    set ::kit::file $file
    return $file
}

# kit::get nfet tt 27 2 vth -> the value; names the first missing key.
proc ::kit::get {args} {
    variable kit
    variable file
    if {![info exists kit]} {
        error "kit numbers not loaded: call kit::load build/kit/kit.tcl (run 'make kit' if it is missing)"
    }
    set d $kit
    set path {}
    foreach k $args {
        if {![dict exists $d $k]} {
            error "kit key '$k' missing after '[join $path { }]' (asked for '[join $args { }]' in $file): run make kit"
        }
        lappend path $k
        set d [dict get $d $k]
    }
    return $d
}
