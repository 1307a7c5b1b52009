# Refuse a structure dict before any layout is drawn
source [file join [file dirname [file normalize [info script]]] structure.tcl]

set path [lindex $argv 0]
set leaf_dir [file join [file dirname [file dirname [file normalize [info script]]]] leaf]
if {[catch {
    check_structure_name $path $leaf_dir
    set structure [read_structure $path]
} message]} {
    puts stderr $message
    exit 1
}

# name the file in every refusal of its contents
if {[catch {
    check_structure $structure $leaf_dir
    rows $structure
} message]} {
    regsub {^tiler: } $message "tiler: $path: " message
    puts stderr $message
    exit 1
}
