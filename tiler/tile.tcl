# Structure tiler
#
# Run inside Magic with FERNTILE_STRUCTURE naming the dict and FERNTILE_BUILD
# the output folder. tiler/tile.sh wraps this and removes partial output.

set tiler_dir [file dirname [file normalize [info script]]]
set root [file dirname $tiler_dir]
source [file join $tiler_dir structure.tcl]
source [file join $tiler_dir ring.tcl]
source [file join $tiler_dir netlist.tcl]
source [file join $tiler_dir centroid.tcl]

units microns

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Track geometry of one row
proc track_top {row_y finger index} {
    set bottom [expr {$row_y + $finger + 0.75 + 0.6 * $index}]
    return [list $bottom [expr {$bottom + 0.3}]]
}

proc track_bottom {row_y index} {
    set top [expr {$row_y - 0.95 - 0.6 * $index}]
    return [list [expr {$top - 0.3}] $top]
}

proc tile_structure {structure name build} {
    global root
    set device [dict get $structure device]
    set unit [dict get $structure unit]
    set groups [dict get $structure groups]
    set nets [dict get $structure nets]
    set ring_net [dict get $structure ring]
    set leaf [leaf_name $device $unit]
    set finger [expr {[dict get $unit w] / 2.0}]
    set length [dict get $unit l]
    set pitch [expr {2 * $length + 0.76}]
    set centre [expr {$pitch / 2.0}]
    set rows [rows $structure]

    set source_net [dict get [lindex [dict values $nets] 0] s]
    addpath [file join $root leaf]
    load $name -silent
    select top cell
    erase *

    # tracks and their net order, row by row
    set track_spans [dict create]
    set row_y 0.0
    set row_width 0
    set placed {}
    foreach row $rows {
        set top_nets {}
        set bottom_nets {}
        foreach slot $row {
            if {$slot eq "dummy"} {
                continue
            }
            set drain [dict get $nets $slot d]
            set gate [dict get $nets $slot g]
            if {$drain ni $top_nets} {
                lappend top_nets $drain
            }
            if {$gate ni $bottom_nets} {
                lappend bottom_nets $gate
            }
        }
        if {$source_net ni $bottom_nets} {
            lappend bottom_nets $source_net
        }
        set bottom_y [lindex [track_bottom $row_y [expr {[llength $bottom_nets] - 1}]] 0]
        if {[llength $placed] > 0} {
            # stack on the previous row
            set shift [expr {$previous_top + 0.3 - $bottom_y}]
            set row_y [expr {$row_y + $shift}]
        }

        # leaves on the pitch
        set count [llength $row]
        set row_width [expr {max($row_width, $count * $pitch)}]
        for {set index 0} {$index < $count} {incr index} {
            set slot [lindex $row $index]
            set x [expr {$index * $pitch}]
            set cell [expr {$slot eq "dummy" ? "${leaf}_dummy" : $leaf}]
            box [um $x] [um $row_y] [um $x] [um $row_y]
            getcell $cell child 0 0
            lappend placed [list $slot $x $row_y]
        }

        # source columns on every shared edge
        set source_track [track_bottom $row_y [lsearch -exact $bottom_nets $source_net]]
        for {set index 0} {$index <= $count} {incr index} {
            set x [expr {$index * $pitch}]
            rect metal1 [expr {$x - 0.13}] [lindex $source_track 0] [expr {$x + 0.13}] [expr {$row_y + 0.02}]
            via via1 $x [expr {[lindex $source_track 0] + 0.15}]
        }

        # drain and gate columns of each unit
        for {set index 0} {$index < $count} {incr index} {
            set slot [lindex $row $index]
            if {$slot eq "dummy"} {
                continue
            }
            set x [expr {$index * $pitch + $centre}]
            set drain_track [track_top $row_y $finger [lsearch -exact $top_nets [dict get $nets $slot d]]]
            rect metal1 [expr {$x - 0.13}] [expr {$row_y + $finger - 0.02}] [expr {$x + 0.13}] [lindex $drain_track 1]
            via via1 $x [expr {[lindex $drain_track 0] + 0.15}]
            set gate_track [track_bottom $row_y [lsearch -exact $bottom_nets [dict get $nets $slot g]]]
            rect metal1 [expr {$x - 0.13}] [lindex $gate_track 0] [expr {$x + 0.13}] [expr {$row_y - 0.27}]
            via via1 $x [expr {[lindex $gate_track 0] + 0.15}]
        }

        # record the spans for the straps
        foreach net $top_nets {
            set track [track_top $row_y $finger [lsearch -exact $top_nets $net]]
            dict lappend track_spans $net $track
        }
        foreach net $bottom_nets {
            set track [track_bottom $row_y [lsearch -exact $bottom_nets $net]]
            dict lappend track_spans $net $track
        }
        set previous_top [lindex [track_top $row_y $finger [expr {[llength $top_nets] - 1}]] 1]
    }

    # one metal3 strap per net, right of the rows
    set strap_nets [lsort [dict keys $track_spans]]
    set strap_x [dict create]
    set index 0
    foreach net $strap_nets {
        dict set strap_x $net [expr {$row_width + 1.0 + 0.6 * $index}]
        incr index
    }
    foreach net $strap_nets {
        set left [dict get $strap_x $net]
        set low 1e9
        set high -1e9
        foreach track [dict get $track_spans $net] {
            lassign $track bottom top
            rect metal2 -0.15 $bottom [expr {$left + 0.3}] $top
            via via2 [expr {$left + 0.15}] [expr {$bottom + 0.15}]
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $top)}]
        }
        # at least 0.6 um long, for the Metal3 minimum area
        rect metal3 $left $low [expr {$left + 0.3}] [expr {max($high, $low + 0.6)}]
    }

    # guard ring, tied to its net's strap where there is one
    set bounds [ring_bounds]
    draw_ring $device $bounds
    set ring_y [expr {[lindex $bounds 1] + 0.25}]
    if {[dict exists $strap_x $ring_net]} {
        set left [dict get $strap_x $ring_net]
        set x [expr {$left + 0.15}]
        rect metal3 $left [expr {$ring_y - 0.15}] [expr {$left + 0.3}] [expr {$ring_y + 0.15}]
        rect metal3 $left $ring_y [expr {$left + 0.3}] [expr {[lindex [lindex [dict get $track_spans $ring_net] 0] 0] + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$ring_y - 0.25}] [expr {$x + 0.15}] [expr {$ring_y + 0.25}]
        via via1 $x $ring_y
        via via2 $x $ring_y
    }

    # port labels on metal
    foreach net $strap_nets {
        set left [dict get $strap_x $net]
        set track [lindex [dict get $track_spans $net] 0]
        box [um $left] [um [lindex $track 0]] [um [expr {$left + 0.3}]] [um [lindex $track 1]]
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make
    }
    label_ring $ring_net $bounds

    # write the views
    select top cell
    set here [pwd]
    cd [file join $build mag]
    save $name
    cd $here
    gds write [file join $build gds $name.gds]
    write_netlist $structure $rows $name [file join $build spice $name.spice]
    write_centroid $structure $name [file join $build reports $name.centroid] [file join $build ext]
    return $placed
}

set structure_path $env(FERNTILE_STRUCTURE)
set build $env(FERNTILE_BUILD)
set name [file rootname [file tail $structure_path]]
if {[catch {
    set structure [read_structure $structure_path]
    check_structure $structure [file join $root leaf]
    foreach folder {mag gds spice reports ext} {
        file mkdir [file join $build $folder]
    }
    tile_structure $structure $name $build
    puts "tiler: wrote $name"
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
