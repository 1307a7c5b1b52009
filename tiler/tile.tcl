# Structure tiler
#
# Run inside Magic with FERNTILE_STRUCTURE naming the dict and FERNTILE_BUILD
# the output folder. tiler/tile.sh wraps this and removes partial output.

set tiler_dir [file dirname [file normalize [info script]]]
set root [file dirname $tiler_dir]
source [file join $tiler_dir rules.tcl]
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
    global layout
    set bottom [expr {$row_y + $finger + $layout(drain_track_offset) + $layout(track_step) * $index}]
    return [list $bottom [expr {$bottom + $layout(track_width)}]]
}

proc track_bottom {row_y index} {
    global layout
    set top [expr {$row_y - $layout(gate_track_offset) - $layout(track_step) * $index}]
    return [list [expr {$top - $layout(track_width)}] $top]
}

proc tile_structure {structure name build} {
    global root layout
    set device [dict get $structure device]
    set unit [dict get $structure unit]
    set nets [dict get $structure nets]
    set ring_net [dict get $structure ring]
    set leaf [leaf_name $device $unit]
    set finger [expr {[dict get $unit w] / 2.0}]
    set pitch [mos_pitch [dict get $unit l]]
    set rows [rows $structure]

    set source_net [dict get [lindex [dict values $nets] 0] s]
    addpath [file join $root leaf]
    load $name -silent
    select top cell
    erase *

    # rows, each stacked on the one before
    set track_spans [dict create]
    set row_y 0.0
    set row_width 0
    set placed {}
    foreach row $rows {
        lassign [row_nets $row $nets $source_net] top_nets bottom_nets
        set bottom_y [lindex [track_bottom $row_y [expr {[llength $bottom_nets] - 1}]] 0]
        if {[llength $placed] > 0} {
            set shift [expr {$previous_top + $layout(track_space) - $bottom_y}]
            set row_y [expr {$row_y + $shift}]
        }
        set row_width [expr {max($row_width, [llength $row] * $pitch)}]
        lappend placed {*}[place_row $row $leaf $pitch $row_y]
        wire_row $row $nets $top_nets $bottom_nets $source_net $pitch $finger $row_y

        # record the spans for the straps
        set start [expr {-$layout(track_width) / 2}]
        foreach net $top_nets {
            set track [track_top $row_y $finger [lsearch -exact $top_nets $net]]
            dict lappend track_spans $net [concat $start $track]
        }
        foreach net $bottom_nets {
            set track [track_bottom $row_y [lsearch -exact $bottom_nets $net]]
            dict lappend track_spans $net [concat $start $track]
        }
        set previous_top [lindex [track_top $row_y $finger [expr {[llength $top_nets] - 1}]] 1]
    }
    set strap_x [draw_straps $track_spans [expr {$row_width + $layout(mos_strap_offset)}]]

    # guard ring, tied to its net's strap where there is one
    set bounds [ring_bounds]
    draw_ring $device $bounds
    tie_ring $strap_x $track_spans $ring_net $bounds
    label_ring $ring_net $bounds

    write_views $structure $name $build $rows
    return $placed
}

# Drain nets on the tracks above a row, gate nets and the source below
proc row_nets {row nets source_net} {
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
    return [list $top_nets $bottom_nets]
}

# Place the leaves of one row on the pitch
proc place_row {row leaf pitch row_y} {
    set placed {}
    for {set index 0} {$index < [llength $row]} {incr index} {
        set slot [lindex $row $index]
        set x [expr {$index * $pitch}]
        set cell [expr {$slot eq "dummy" ? "${leaf}_dummy" : $leaf}]
        box [um $x] [um $row_y] [um $x] [um $row_y]
        getcell $cell child 0 0
        lappend placed [list $slot $x $row_y]
    }
    return $placed
}

# Wire a row's source, drain and gate columns down or up to their tracks
proc wire_row {row nets top_nets bottom_nets source_net pitch finger row_y} {
    global layout
    set count [llength $row]
    set column [expr {$layout(column_width) / 2}]
    set inset $layout(column_inset)
    set middle [expr {$layout(track_width) / 2}]

    # source columns on every shared edge
    set source_track [track_bottom $row_y [lsearch -exact $bottom_nets $source_net]]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$index * $pitch}]
        rect metal1 [expr {$x - $column}] [lindex $source_track 0] [expr {$x + $column}] [expr {$row_y + $inset}]
        via via1 $x [expr {[lindex $source_track 0] + $middle}]
    }

    # drain and gate columns of each unit
    set centre [expr {$pitch / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set slot [lindex $row $index]
        if {$slot eq "dummy"} {
            continue
        }
        set x [expr {$index * $pitch + $centre}]
        set drain_track [track_top $row_y $finger [lsearch -exact $top_nets [dict get $nets $slot d]]]
        rect metal1 [expr {$x - $column}] [expr {$row_y + $finger - $inset}] [expr {$x + $column}] [lindex $drain_track 1]
        via via1 $x [expr {[lindex $drain_track 0] + $middle}]
        set gate_track [track_bottom $row_y [lsearch -exact $bottom_nets [dict get $nets $slot g]]]
        rect metal1 [expr {$x - $column}] [lindex $gate_track 0] [expr {$x + $column}] [expr {$row_y + $layout(gate_metal_top)}]
        via via1 $x [expr {[lindex $gate_track 0] + $middle}]
    }
}

# Tie the ring up to its net's strap, where the net has one
proc tie_ring {strap_x track_spans ring_net bounds} {
    global layout
    if {![dict exists $strap_x $ring_net]} {
        return
    }
    set width $layout(track_width)
    set middle [expr {$width / 2}]
    set ring_y [expr {[lindex $bounds 1] + $layout(ring_width) / 2}]
    set left [dict get $strap_x $ring_net]
    set x [expr {$left + $middle}]
    rect metal3 $left [expr {$ring_y - $middle}] [expr {$left + $width}] [expr {[lindex [dict get $track_spans $ring_net] 0 1] + $middle}]
    rect metal2 [expr {$x - $middle}] [expr {$ring_y - $layout(ring_width) / 2}] [expr {$x + $middle}] [expr {$ring_y + $layout(ring_width) / 2}]
    via via1 $x $ring_y
    via via2 $x $ring_y
}

# Straps joining every net's tracks, right of the rows
proc draw_straps {track_spans left_edge} {
    global layout
    set width $layout(track_width)
    set middle [expr {$width / 2}]
    set strap_x [dict create]
    set index 0
    foreach net [lsort [dict keys $track_spans]] {
        set left [expr {$left_edge + $layout(track_step) * $index}]
        dict set strap_x $net $left
        incr index
        set low 1e9
        set high -1e9
        foreach track [dict get $track_spans $net] {
            lassign $track start bottom top
            rect metal2 $start $bottom [expr {$left + $width}] $top
            via via2 [expr {$left + $middle}] [expr {$bottom + $middle}]
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $top)}]
        }

        # never shorter than the Metal3 minimum area allows
        rect metal3 $left $low [expr {$left + $width}] [expr {max($high, $low + $layout(strap_length))}]
        set track [lindex [dict get $track_spans $net] 0]
        box [um $left] [um [lindex $track 1]] [um [expr {$left + $width}]] [um [lindex $track 2]]
        label $net FreeSans [um $layout(label_size)] 0 0 0 c metal3
        port make
    }
    return $strap_x
}

# npn array: units on the npn pitch, rings merged into one mesh
proc tile_npn {structure name build} {
    global root layout kit
    set nets [dict get $structure nets]
    set leaf [leaf_name npn13G2 [dict get $structure unit]]
    set pitch_x [npn_pitch_x]
    set pitch_y [npn_pitch_y]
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
    set width $layout(track_width)
    set start [expr {-$width / 2}]
    set row_index 0
    foreach row $rows {
        set row_y [expr {$row_index * $pitch_y}]
        set row_groups [place_npn_row $row $leaf $pitch_x $row_y]
        foreach group $row_groups {
            lassign [npn_tracks $row_y [lsearch -exact $row_groups $group]] above below
            dict lappend track_spans [dict get $nets $group c] [list $start $above [expr {$above + $width}]]
            dict lappend track_spans [dict get $nets $group b] [list $start [expr {$below - $width}] $below]
        }
        incr row_index
    }

    # straps outside the mesh, ring label on its left edge
    set right_edge [expr {($columns - 0.5) * $pitch_x}]
    draw_straps $track_spans [expr {$right_edge + $layout(npn_strap_offset)}]
    set ring_middle [expr {($kit(npn_ring_top) + $kit(npn_ring_bottom)) / 2}]
    set middle [expr {($row_index - 1) * $pitch_y / 2 + $ring_middle}]
    set half [expr {$layout(label_height) / 2}]
    set x [expr {-$kit(npn_ring_x)}]
    box [um [expr {$x - $half}]] [um [expr {$middle - $half}]] [um [expr {$x + $half}]] [um [expr {$middle + $half}]]
    label [dict get $structure ring] FreeSans [um $layout(label_size)] 0 0 0 c metal1
    port make

    write_views $structure $name $build $rows
}

# Collector track above and base track below a row, by track index
proc npn_tracks {row_y track} {
    global layout
    set above [expr {$row_y + $layout(npn_collector_track) + $layout(track_step) * $track}]
    set below [expr {$row_y - $layout(npn_base_track) - $layout(track_step) * $track}]
    return [list $above $below]
}

# Place one row of npn units and wire each to its group's tracks; return
# the row's groups in track order
proc place_npn_row {row leaf pitch_x row_y} {
    global layout
    set row_groups {}
    foreach slot $row {
        if {$slot ne "dummy" && $slot ni $row_groups} {
            lappend row_groups $slot
        }
    }
    set row_groups [lsort $row_groups]

    set column [expr {$layout(column_width) / 2}]
    set width $layout(track_width)
    set reach $layout(npn_column_reach)
    foreach placed [place_row $row $leaf $pitch_x $row_y] {
        lassign $placed slot x
        if {$slot eq "dummy"} {
            continue
        }

        # collector up and base down to the group's tracks
        lassign [npn_tracks $row_y [lsearch -exact $row_groups $slot]] above below
        rect metal1 [expr {$x - $column}] [expr {$row_y + $reach}] [expr {$x + $column}] [expr {$above + $width}]
        via via1 $x [expr {$above + $width / 2}]
        rect metal1 [expr {$x - $column}] [expr {$below - $width}] [expr {$x + $column}] [expr {$row_y - $reach}]
        via via1 $x [expr {$below - $width / 2}]
    }
    return $row_groups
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
