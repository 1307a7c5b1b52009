# Refuse a structure dict before any layout is drawn
source [file join [file dirname [file normalize [info script]]] structure.tcl]

set path [lindex $argv 0]
set leaf_dir [file join [file dirname [file dirname [file normalize [info script]]]] leaf]
if {[catch {
    set structure [read_structure $path]
    check_structure $structure $leaf_dir
    rows $structure
} message]} {
    puts stderr $message
    exit 1
}
