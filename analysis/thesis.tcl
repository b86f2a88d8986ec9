# thesis.tcl -- read the measured tables of the reference thesis
# (tests/fixtures/thesis_tables.tsv) into Tcl.
#
#   thesis::load path
#       Returns a list of dicts, one per data line, keyed by the header
#       line (table quantity condition code_or_setting chip value unit).
#       Blank lines and lines starting with '#' are skipped.  Errors (with
#       -errorcode {THESIS ...}, message naming the file) if the file is
#       missing (NOFILE) or unreadable (UNREADABLE), has no header line, e.g.
#       an empty or comments-only file (HEADER), has a header but no data
#       line (NODATA), or a data line has the wrong number of fields
#       (FIELDS).  So a successful load always returns at least one row.
#
#   thesis::select rows table ?key value ...?
#       Returns the rows whose "table" field equals $table and whose other
#       given keys equal the given values (string equality).  Use "*" as
#       table to match every table.

namespace eval thesis {
    namespace export load select
}

proc thesis::load {path} {
    if {![file exists $path]} {
        return -code error -errorcode [list THESIS NOFILE $path] \
            "thesis::load: file \"$path\" does not exist"
    }
    if {![file readable $path]} {
        return -code error -errorcode [list THESIS UNREADABLE $path] \
            "thesis::load: file \"$path\" is not readable"
    }
    set fh [open $path r]
    fconfigure $fh -encoding utf-8
    set text [read $fh]
    close $fh

    set header {}
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            if {[llength [lsort -unique $header]] != [llength $header]} {
                return -code error -errorcode [list THESIS HEADER $path] \
                    "thesis::load: $path line $lineno: duplicate column names in header"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            return -code error -errorcode [list THESIS FIELDS $path $lineno] \
                "thesis::load: $path line $lineno: expected [llength $header]\
                 tab-separated fields, got [llength $fields]"
        }
        set d [dict create]
        foreach k $header v $fields {
            dict set d $k $v
        }
        lappend rows $d
    }
    if {$header eq ""} {
        return -code error -errorcode [list THESIS HEADER $path] \
            "thesis::load: $path has no header line"
    }
    if {[llength $rows] == 0} {
        return -code error -errorcode [list THESIS NODATA $path] \
            "thesis::load: $path has a header but no data line"
    }
    return $rows
}

proc thesis::select {rows table args} {
    if {[llength $args] % 2} {
        return -code error -errorcode {THESIS USAGE} \
            "thesis::select: key/value arguments must come in pairs"
    }
    set out {}
    foreach r $rows {
        if {$table ne "*" && [dict get $r table] ne $table} continue
        set ok 1
        foreach {k v} $args {
            if {![dict exists $r $k]} {
                return -code error -errorcode [list THESIS NOKEY $k] \
                    "thesis::select: no column \"$k\" (have: [dict keys $r])"
            }
            if {[dict get $r $k] ne $v} { set ok 0; break }
        }
        if {$ok} { lappend out $r }
    }
    return $out
}
