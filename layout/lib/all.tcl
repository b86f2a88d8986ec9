# layout/lib/all.tcl -- source the whole layout library (Magic batch scripts):
#   source [file join [file dirname [info script]] .. lib all.tcl]
set _dir [file dirname [file normalize [info script]]]
foreach _f {common.tcl geom.tcl devices.tcl guard.tcl router.tcl flow.tcl bridge.tcl stack.tcl} {
    source [file join $_dir $_f]
}
unset _dir _f
