# layout/lib/common.tcl -- netlist and parameter reading for the layout scripts.
#
# Pure Tcl (no Magic): usable from tclsh, Magic and the tests.  Layout never types
# a size: it reads the schematic's device lines (W=, L=, nf=) and evaluates their
# brace expressions with the values of netlist/schematic/params.spice.
#
#   layout::root                      repository root (from this file's place)
#   layout::params ?file?             dict param -> number (params.spice, evaluated in order;
#                                     env LAYOUT_PARAMS names another file, for fault tests)
#   layout::evalexpr text params      value of a spice value: 2, 1.5u, {a*b}, 'a+b'
#   layout::subckt cell ?file?        dict {name ports devices}; devices: list of dicts
#                                     {name nets model w l nf m line} (W total over fingers)
#   layout::device sub name           one device dict of a subckt, by instance name
#   layout::net_terms sub             dict net -> list of {device terminal-index}
#
# Device dict keys: name (XOT), nets (list, in netlist order: d g s b for MOS,
# r0 r1 sub for resistors, c0 c1 for capacitors), model, w, l, nf (1 if absent), m
# (1 if absent), params (all name=value, lower-case names, evaluated), line (source text).
namespace eval layout {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
    variable pcache [dict create]
}

proc layout::root {} { variable root; return $root }

proc layout::schematic_dir {} { return [file join [root] netlist schematic] }

# Join '+' continuation lines, drop comment lines and trailing '$ ...' comments.
proc layout::spice_lines {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    set out {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s\$\s.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} { error "$file: continuation line without a line: $raw" }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Split a spice line into tokens; keeps name={a * b} and name='a + b' whole.
proc layout::spice_tokens {line} {
    regsub -all {\s*=\s*} $line "=" line
    return [regexp -all -inline {[^\s=]+=\{[^\}]*\}|[^\s=]+='[^']*'|\S+} $line]
}

# Value of a number with an optional spice scale suffix (1.5, 2u, 3meg); "" if not a number.
proc layout::spice_number {s} {
    set s [string tolower $s]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $s -> num suf]} {
        return ""
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    foreach key {meg t g k m u n p f} {
        if {[string match ${key}* $suf]} { return [expr {$num * [dict get $scale $key]}] }
    }
    return [expr {double($num)}]
}

# Evaluate a spice parameter value with the given params dict.  Identifiers are
# parameter names (case-insensitive, like spice); a name followed by '(' is a function.
proc layout::evalexpr {text params} {
    set t [string trim $text]
    if {[regexp {^\{(.*)\}$} $t -> inner] || [regexp {^'(.*)'$} $t -> inner]} {
        set t $inner
    }
    set n [spice_number $t]
    if {$n ne ""} { return $n }
    set out ""
    set rest $t
    while {[regexp -indices {[A-Za-z_][A-Za-z0-9_]*} $rest m]} {
        lassign $m a b
        set name [string range $rest $a $b]
        set after [string range $rest [expr {$b + 1}] end]
        append out [string range $rest 0 [expr {$a - 1}]]
        # a number's exponent (1e-3) is not a name
        if {$a > 0 && [regexp {[0-9.]$} [string range $rest 0 [expr {$a - 1}]]] &&
            [regexp {^[eE][0-9]*$} $name]} {
            append out $name
        } elseif {[regexp {^\s*\(} $after]} {
            append out [string tolower $name]
        } else {
            set key [string tolower $name]
            if {![dict exists $params $key]} {
                error "parameter '$name' in '$text' is not defined (params.spice?)"
            }
            append out "([dict get $params $key])"
        }
        set rest $after
    }
    append out $rest
    if {[catch {expr $out} v]} { error "cannot evaluate '$text' ($out): $v" }
    return [expr {double($v)}]
}

# params.spice -> dict (lower-case names), evaluated in file order.
proc layout::params {{file ""}} {
    variable pcache
    if {$file eq "" && [info exists ::env(LAYOUT_PARAMS)] && $::env(LAYOUT_PARAMS) ne ""} {
        set file $::env(LAYOUT_PARAMS)   ;# what-if and planted-fault runs only
    }
    if {$file eq ""} { set file [file join [schematic_dir] params.spice] }
    set file [file normalize $file]
    set p [dict create]
    foreach line [spice_lines $file] {
        set toks [spice_tokens $line]
        if {[string tolower [lindex $toks 0]] ne ".param"} continue
        foreach tok [lrange $toks 1 end] {
            if {![regexp {^([^=]+)=(.*)$} $tok -> name value]} {
                error "$file: cannot read parameter '$tok'"
            }
            dict set p [string tolower $name] [evalexpr $value $p]
        }
    }
    return $p
}

# Parameters a netlist file sees: params.spice, then the file's own .param lines.
proc layout::file_params {file} {
    set p [params]
    foreach line [spice_lines $file] {
        set toks [spice_tokens $line]
        if {[string tolower [lindex $toks 0]] ne ".param"} continue
        foreach tok [lrange $toks 1 end] {
            regexp {^([^=]+)=(.*)$} $tok -> name value
            dict set p [string tolower $name] [evalexpr $value $p]
        }
    }
    return $p
}

# Read subckt CELL from FILE (default netlist/schematic/CELL.spice).
proc layout::subckt {cell {file ""}} {
    if {$file eq ""} { set file [file join [schematic_dir] $cell.spice] }
    set p [file_params $file]
    set inside 0
    set ports {}
    set devices {}
    foreach line [spice_lines $file] {
        set toks [spice_tokens $line]
        set key [string tolower [lindex $toks 0]]
        if {$key eq ".subckt"} {
            if {[string equal -nocase [lindex $toks 1] $cell]} {
                set inside 1
                foreach t [lrange $toks 2 end] {
                    if {[string first = $t] < 0} { lappend ports $t }
                }
            }
            continue
        }
        if {!$inside} continue
        if {$key eq ".ends"} { set inside 0; break }
        if {[string index $key 0] eq "."} continue
        lappend devices [parse_device $toks $p $line]
    }
    if {$ports eq "" && $devices eq ""} { error "subckt $cell not found in $file" }
    return [dict create name $cell ports $ports devices $devices file $file]
}

proc layout::parse_device {toks p line} {
    set name [lindex $toks 0]
    set pos {}
    set prm [dict create]
    foreach t [lrange $toks 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
            dict set prm [string tolower $k] [evalexpr $v $p]
        } else {
            lappend pos $t
        }
    }
    set model [lindex $pos end]
    set nets [lrange $pos 0 end-1]
    set d [dict create name $name nets $nets model $model params $prm line $line]
    foreach {k def} {w "" l "" nf 1 m 1} {
        dict set d $k [expr {[dict exists $prm $k] ? [dict get $prm $k] : $def}]
    }
    if {[dict exists $prm mult]} { dict set d m [dict get $prm mult] }
    return $d
}

proc layout::device {sub name} {
    foreach d [dict get $sub devices] {
        if {[string equal -nocase [dict get $d name] $name]} { return $d }
    }
    error "device $name not in subckt [dict get $sub name]"
}

# net -> list of {device index} over all devices of the subckt.
proc layout::net_terms {sub} {
    set r [dict create]
    foreach d [dict get $sub devices] {
        set i 0
        foreach n [dict get $d nets] {
            dict lappend r $n [list [dict get $d name] $i]
            incr i
        }
    }
    return $r
}

# Round a length in microns to the 5 nm manufacturing grid.
proc layout::grid {x} { return [expr {round($x * 200.0) / 200.0}] }
