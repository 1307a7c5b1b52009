# Capacitor array

# MIM plates on the cmim pitch: the Metal5 bottom plates merge into one
# sheet, and the TopMetal1 top plates keep the TM1.b space
proc tile_caps {structure name build} {
    global root layout
    set unit [dict get $structure unit]
    set leaf [leaf_name cap_cmim $unit]
    set side [dict get $unit w]
    set pitch [cmim_pitch $side]
    set nets [dict get $structure nets]
    set bottom_net [dict get [lindex [dict values $nets] 0] bottom]
    set rows [rows $structure]
    set columns [llength [lindex $rows 0]]
    set height [expr {[llength $rows] * $pitch}]
    set width [expr {$columns * $pitch}]

    addpath [file join $root leaf]
    load $name -silent
    select top cell
    erase *

    # bottom-plate sheet under the array and both tie columns
    set margin [expr {$layout(plate_gap) / 2}]
    set left_column $layout(cap_tie_left)
    set right_column $width
    set sheet_right [expr {$right_column + $layout(plate_track_step)}]
    rect metal5 $layout(cap_sheet_left) -$margin $sheet_right [expr {$height - $margin}]
    draw_tie_columns [list $left_column $right_column] $height

    # plates, straps and the ring
    set track_spans [place_plates $rows $leaf $side $pitch $nets $left_column $right_column]
    draw_plate_straps $track_spans $sheet_right
    box [um $left_column] [um 0] [um [expr {$left_column + $layout(plate_track_width)}]] [um $layout(plate_track_width)]
    label $bottom_net FreeSans [um $layout(plate_label_size)] 0 0 0 c metal6
    port make
    ring_caps $structure $bottom_net $track_spans $sheet_right

    write_views $structure $name $build $rows
}

# Tie columns on TopMetal1, down to the sheet on TopVia1
proc draw_tie_columns {lefts height} {
    global layout
    set width $layout(plate_track_width)
    set via $layout(top_via1_side)
    set inset [expr {($width - $via) / 2}]
    foreach x $lefts {
        rect metal6 $x $layout(cap_tie_bottom) [expr {$x + $width}] [expr {$height - $layout(cap_tie_top_gap)}]
        for {set y 0.0} {$y + $via < $height - $layout(cap_tie_via_gap)} {set y [expr {$y + $layout(cap_tie_via_step)}]} {
            rect via5 [expr {$x + $inset}] $y [expr {$x + $inset + $via}] [expr {$y + $via}]
        }
    }
}

# Place the plates, take every top plate up to its group's TopMetal2 track
# and bridge every dummy to the nearer tie column; return the track spans
proc place_plates {rows leaf side pitch nets left_column right_column} {
    global layout
    set inset $layout(plate_contact_inset)
    set half_track [expr {$layout(plate_track_width) / 2}]
    set half_via [expr {$layout(top_via2_side) / 2}]
    set track_spans [dict create]
    set row_index 0
    foreach row $rows {
        set row_y [expr {$row_index * $pitch}]
        set row_groups [lsort -unique [lsearch -all -inline -not -exact $row dummy]]
        set bridge_bottom [expr {$row_y + $layout(cap_bridge_bottom)}]
        set bridge_top [expr {$row_y + $layout(cap_bridge_top)}]
        for {set index 0} {$index < [llength $row]} {incr index} {
            set slot [lindex $row $index]
            set x [expr {$index * $pitch}]
            box [um $x] [um $row_y] [um $x] [um $row_y]
            getcell $leaf child 0 0
            if {$slot eq "dummy"} {
                # top plate across to the nearer tie column
                if {$index == 0} {
                    rect metal6 [expr {$left_column + $half_track}] $bridge_bottom $inset $bridge_top
                } else {
                    rect metal6 [expr {$x + $side - $inset}] $bridge_bottom [expr {$right_column + $half_track}] $bridge_top
                }
                continue
            }

            # top plate up to its group's TopMetal2 track
            set centre [plate_track $row_y [lsearch -exact $row_groups $slot]]
            set middle [expr {$x + $side / 2.0}]
            rect via6 [expr {$middle - $half_via}] [expr {$centre - $half_via}] [expr {$middle + $half_via}] [expr {$centre + $half_via}]
        }
        foreach group $row_groups {
            set centre [plate_track $row_y [lsearch -exact $row_groups $group]]
            dict lappend track_spans [dict get $nets $group top] [list 0.0 [expr {$centre - $half_track}] [expr {$centre + $half_track}]]
        }
        incr row_index
    }
    return $track_spans
}

# Centre line of a row's TopMetal2 track, by track index
proc plate_track {row_y track} {
    global layout
    return [expr {$row_y + $layout(plate_track_offset) + $layout(plate_track_step) * $track}]
}

# Left edge of the TopMetal1 strap of net number index
proc plate_strap {sheet_right index} {
    global layout
    return [expr {$sheet_right + $layout(plate_track_step) * $index}]
}

# TopMetal2 tracks out to TopMetal1 straps
proc draw_plate_straps {track_spans sheet_right} {
    global layout
    set width $layout(plate_track_width)
    set inset [expr {($width - $layout(top_via2_side)) / 2}]
    set index 0
    foreach net [lsort [dict keys $track_spans]] {
        set left [plate_strap $sheet_right $index]
        incr index
        set low 1e9
        set high -1e9
        foreach track [dict get $track_spans $net] {
            lassign $track start low_y high_y
            rect metal7 $start $low_y [expr {$left + $width}] $high_y
            rect via6 [expr {$left + $inset}] [expr {$low_y + $inset}] [expr {$left + $width - $inset}] [expr {$high_y - $inset}]
            set low [expr {min($low, $low_y)}]
            set high [expr {max($high, $high_y)}]
        }
        rect metal6 $left $low [expr {$left + $width}] $high
        box [um $left] [um $low] [um [expr {$left + $width}]] [um [expr {$low + $width}]]
        label $net FreeSans [um $layout(plate_label_size)] 0 0 0 c metal6
        port make
    }
}

# Take the plates on the ring net down to the substrate ring through via
# stacks below the array, then draw the ring
proc ring_caps {structure bottom_net track_spans sheet_right} {
    global layout
    set ring_net [dict get $structure ring]
    set pad_bottom $layout(cap_pad_bottom)
    set stack_y $layout(cap_stack_y)
    set stacks {}
    if {$bottom_net eq $ring_net} {
        set left $layout(cap_sheet_left)
        set right [expr {$left + $layout(cap_pad_width)}]
        rect metal5 $left $pad_bottom $right [expr {-$layout(plate_gap) / 2}]
        lappend stacks [via_stack_down [expr {($left + $right) / 2}] $stack_y]
    }
    set width $layout(plate_track_width)
    set via $layout(top_via1_side)
    set inset [expr {($width - $via) / 2}]
    set index 0
    foreach net [lsort [dict keys $track_spans]] {
        set left [plate_strap $sheet_right $index]
        incr index
        if {$net ne $ring_net} {
            continue
        }
        # TopMetal1 strap down past the sheet, onto its own Metal5 pad
        set strap_bottom [expr {$layout(plate_track_offset) - $width / 2}]
        set via_bottom $layout(cap_pad_via_bottom)
        rect metal6 $left $pad_bottom [expr {$left + $width}] $strap_bottom
        rect metal5 $left $pad_bottom [expr {$left + $width}] $layout(cap_pad_top)
        rect via5 [expr {$left + $inset}] $via_bottom [expr {$left + $inset + $via}] [expr {$via_bottom + $via}]
        lappend stacks [via_stack_down [expr {$left + $width / 2}] $stack_y]
    }

    # substrate ring, and the stacks down to it
    set bounds [ring_bounds]
    draw_ring cap_cmim $bounds
    set ring_y [expr {[lindex $bounds 1] + $layout(ring_width) / 2}]
    set half [expr {$layout(ring_metal_width) / 2}]
    foreach x $stacks {
        rect metal1 [expr {$x - $half}] $ring_y [expr {$x + $half}] [expr {$stack_y + $layout(stack_pad_height) / 2}]
    }
    label_ring $ring_net $bounds
}

# Vias from Metal5 down to Metal1 at x, y, with a pad on every metal between
proc via_stack_down {x y} {
    global layout
    set across [expr {$layout(stack_pad_width) / 2}]
    set along [expr {$layout(stack_pad_height) / 2}]
    foreach layer {metal4 metal3 metal2 metal1} {
        rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    }
    foreach layer {via4 via3 via2 via1} {
        via $layer $x $y
    }
    return $x
}
