# Structure tiler
#
# Run inside Magic with FERNTILE_STRUCTURE naming the dict and FERNTILE_BUILD
# the output folder. tiler/tile.sh wraps this and removes partial output.

set tiler_dir [file dirname [file normalize [info script]]]
set root [file dirname $tiler_dir]
source [file join $tiler_dir paint.tcl]
source [file join $tiler_dir structure.tcl]
source [file join $tiler_dir ring.tcl]
source [file join $tiler_dir netlist.tcl]
source [file join $tiler_dir centroid.tcl]
source [file join $tiler_dir ladder.tcl]
source [file join $tiler_dir caps.tcl]

units microns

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
            dict lappend track_spans $net [concat -0.15 $track]
        }
        foreach net $bottom_nets {
            set track [track_bottom $row_y [lsearch -exact $bottom_nets $net]]
            dict lappend track_spans $net [concat -0.15 $track]
        }
        set previous_top [lindex [track_top $row_y $finger [expr {[llength $top_nets] - 1}]] 1]
    }
    set strap_x [draw_straps $track_spans [expr {$row_width + 1.0}]]

    # guard ring, tied to its net's strap where there is one
    set bounds [ring_bounds]
    draw_ring $device $bounds
    tie_ring $strap_x $track_spans $ring_net $bounds
    label_ring $ring_net $bounds

    write_views $structure $name $build $rows
    return $placed
}

# Tie the ring up to its net's strap, where the net has one
proc tie_ring {strap_x track_spans ring_net bounds} {
    if {![dict exists $strap_x $ring_net]} {
        return
    }
    set ring_y [expr {[lindex $bounds 1] + 0.25}]
    set left [dict get $strap_x $ring_net]
    set x [expr {$left + 0.15}]
    rect metal3 $left [expr {$ring_y - 0.15}] [expr {$left + 0.3}] [expr {[lindex [dict get $track_spans $ring_net] 0 1] + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$ring_y - 0.25}] [expr {$x + 0.15}] [expr {$ring_y + 0.25}]
    via via1 $x $ring_y
    via via2 $x $ring_y
}

# Straps joining every net's tracks, right of the rows
proc draw_straps {track_spans left_edge} {
    set strap_x [dict create]
    set index 0
    foreach net [lsort [dict keys $track_spans]] {
        set left [expr {$left_edge + 0.6 * $index}]
        dict set strap_x $net $left
        incr index
        set low 1e9
        set high -1e9
        foreach track [dict get $track_spans $net] {
            lassign $track start bottom top
            rect metal2 $start $bottom [expr {$left + 0.3}] $top
            via via2 [expr {$left + 0.15}] [expr {$bottom + 0.15}]
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $top)}]
        }

        # at least 0.6 um long, for the Metal3 minimum area
        rect metal3 $left $low [expr {$left + 0.3}] [expr {max($high, $low + 0.6)}]
        set track [lindex [dict get $track_spans $net] 0]
        box [um $left] [um [lindex $track 1]] [um [expr {$left + 0.3}]] [um [lindex $track 2]]
        label $net FreeSans 0.2um 0 0 0 c metal3
        port make
    }
    return $strap_x
}

# npn array: units on a 5.8 by 6.21 um pitch, rings merged into one mesh
proc tile_npn {structure name build} {
    global root
    set nets [dict get $structure nets]
    set leaf [leaf_name npn13G2 [dict get $structure unit]]
    set pitch_x 5.8
    set pitch_y 6.21
    set rows [rows $structure]

    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    addpath [file join $root leaf]
    load $name -silent
    select top cell
    erase *

    set track_spans [dict create]
    set columns 0
    foreach row $rows {
        set columns [expr {max($columns, [llength $row])}]
    }
    set row_index 0
    foreach row $rows {
        set row_y [expr {$row_index * $pitch_y}]

        # tracks of the groups in this row
        set row_groups {}
        foreach slot $row {
            if {$slot ne "dummy" && $slot ni $row_groups} {
                lappend row_groups $slot
            }
        }
        set row_groups [lsort $row_groups]

        for {set index 0} {$index < [llength $row]} {incr index} {
            set slot [lindex $row $index]
            set x [expr {$index * $pitch_x}]
            set cell [expr {$slot eq "dummy" ? "${leaf}_dummy" : $leaf}]
            box [um $x] [um $row_y] [um $x] [um $row_y]
            getcell $cell child 0 0
            if {$slot eq "dummy"} {
                continue
            }

            # collector up and base down to the group's tracks
            set track [lsearch -exact $row_groups $slot]
            set above [expr {$row_y + 1.6 + 0.6 * $track}]
            set below [expr {$row_y - 1.5 - 0.6 * $track}]
            rect metal1 [expr {$x - 0.13}] [expr {$row_y + 1.2}] [expr {$x + 0.13}] [expr {$above + 0.3}]
            via via1 $x [expr {$above + 0.15}]
            rect metal1 [expr {$x - 0.13}] [expr {$below - 0.3}] [expr {$x + 0.13}] [expr {$row_y - 1.2}]
            via via1 $x [expr {$below - 0.15}]
        }
        foreach group $row_groups {
            set track [lsearch -exact $row_groups $group]
            set above [expr {$row_y + 1.6 + 0.6 * $track}]
            set below [expr {$row_y - 1.5 - 0.6 * $track}]
            dict lappend track_spans [dict get $nets $group c] [list -0.15 $above [expr {$above + 0.3}]]
            dict lappend track_spans [dict get $nets $group b] [list -0.15 [expr {$below - 0.3}] $below]
        }
        incr row_index
    }

    # straps outside the mesh, ring label on its left edge
    set right_edge [expr {($columns - 0.5) * $pitch_x}]
    draw_straps $track_spans [expr {$right_edge + 0.7}]
    set middle [expr {($row_index - 1) * $pitch_y / 2 + 0.225}]
    box [um -3.05] [um [expr {$middle - 0.15}]] [um -2.75] [um [expr {$middle + 0.15}]]
    label [dict get $structure ring] FreeSans 0.2um 0 0 0 c metal1
    port make

    write_views $structure $name $build $rows
}

proc write_views {structure name build rows} {
    select top cell
    set here [pwd]
    cd [file join $build mag]
    save $name
    cd $here
    gds write [file join $build gds $name.gds]
    write_netlist $structure $rows $name [file join $build spice $name.spice]
    write_centroid $structure $name [file join $build reports $name.centroid] [file join $build ext]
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
    set device [dict get $structure device]
    if {$device eq "npn13G2"} {
        tile_npn $structure $name $build
    } elseif {$device in {rppd rhigh}} {
        tile_ladder $structure $name $build
    } elseif {$device eq "cap_cmim"} {
        tile_caps $structure $name $build
    } else {
        tile_structure $structure $name $build
    }
    puts "tiler: wrote $name"
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
