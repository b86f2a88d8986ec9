# handover/lib/subckt.tcl -- the ports of a .subckt in a SPICE file, in order (continuation
# lines joined, parameters dropped). Sourced by the LEF writer, the LEF and symbol checks.
proc subckt_ports {file cell} {
    if {![file exists $file]} { error "no file $file" }
    set f [open $file r]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            return [lmap w $rest { if {[string first = $w] >= 0} continue; set w }]
        }
    }
    error "$file: no .subckt $cell"
}
