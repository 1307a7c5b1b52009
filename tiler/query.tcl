# Print one key of a structure dict: tclsh query.tcl STRUCTURE.tcl KEY
source [file join [file dirname [file normalize [info script]]] structure.tcl]

lassign $argv path key
if {[catch {puts [dict get [read_structure $path] $key]} message]} {
    puts stderr "query: $message"
    exit 1
}
