# Capacitor array

# MIM plates on a 9.8 um pitch: the Metal5 bottom plates merge into one
# sheet, and the TopMetal1 top plates keep the 1.64 um TopMetal1 space
proc tile_caps {structure name build} {
    global root
    set unit [dict get $structure unit]
    set leaf [leaf_name cap_cmim $unit]
    set side [dict get $unit w]
    set pitch [expr {$side + 1.8}]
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
    rect metal5 -4.9 -0.9 [expr {$width + 4.0}] [expr {$height - 0.9}]

    # tie columns on TopMetal1, down to the sheet on TopVia1
    set left_column -4.5
    set right_column [expr {$width - 0.9 + 0.9}]
    foreach x [list $left_column $right_column] {
        rect metal6 $x -0.5 [expr {$x + 2.0}] [expr {$height - 1.3}]
        for {set y 0.0} {$y + 0.62 < $height - 1.7} {set y [expr {$y + 1.2}]} {
            rect via5 [expr {$x + 0.69}] $y [expr {$x + 1.31}] [expr {$y + 0.62}]
        }
    }

    set track_spans [dict create]
    set row_index 0
    foreach row $rows {
        set row_y [expr {$row_index * $pitch}]
        set row_groups [lsort -unique [lsearch -all -inline -not -exact $row dummy]]
        for {set index 0} {$index < $columns} {incr index} {
            set slot [lindex $row $index]
            set x [expr {$index * $pitch}]
            box [um $x] [um $row_y] [um $x] [um $row_y]
            getcell $leaf child 0 0
            if {$slot eq "dummy"} {
                # top plate across to the nearer tie column
                if {$index == 0} {
                    rect metal6 [expr {$left_column + 1.0}] [expr {$row_y + 2.0}] 0.2 [expr {$row_y + 6.0}]
                } else {
                    rect metal6 [expr {$x + $side - 0.2}] [expr {$row_y + 2.0}] [expr {$right_column + 1.0}] [expr {$row_y + 6.0}]
                }
                continue
            }

            # top plate up to its group's TopMetal2 track
            set track [lsearch -exact $row_groups $slot]
            set centre [expr {$row_y + 1.5 + 4.0 * $track}]
            set middle [expr {$x + $side / 2.0}]
            rect via6 [expr {$middle - 0.95}] [expr {$centre - 0.95}] [expr {$middle + 0.95}] [expr {$centre + 0.95}]
        }
        foreach group $row_groups {
            set track [lsearch -exact $row_groups $group]
            set centre [expr {$row_y + 1.5 + 4.0 * $track}]
            dict lappend track_spans [dict get $nets $group top] [list 0.0 [expr {$centre - 1.0}] [expr {$centre + 1.0}]]
        }
        incr row_index
    }

    # TopMetal2 tracks out to TopMetal1 straps
    set index 0
    foreach net [lsort [dict keys $track_spans]] {
        set left [expr {$right_column + 4.0 + 4.0 * $index}]
        incr index
        set low 1e9
        set high -1e9
        foreach track [dict get $track_spans $net] {
            lassign $track start low_y high_y
            rect metal7 $start $low_y [expr {$left + 2.0}] $high_y
            rect via6 [expr {$left + 0.05}] [expr {$low_y + 0.05}] [expr {$left + 1.95}] [expr {$high_y - 0.05}]
            set low [expr {min($low, $low_y)}]
            set high [expr {max($high, $high_y)}]
        }
        rect metal6 $left $low [expr {$left + 2.0}] $high
        box [um $left] [um $low] [um [expr {$left + 2.0}]] [um [expr {$low + 2.0}]]
        label $net FreeSans 0.5um 0 0 0 c metal6
        port make
    }
    box [um $left_column] [um 0] [um [expr {$left_column + 2.0}]] [um 2.0]
    label $bottom_net FreeSans 0.5um 0 0 0 c metal6
    port make

    # plates on the ring net get a via stack below the array
    set ring_net [dict get $structure ring]
    set stacks {}
    if {$bottom_net eq $ring_net} {
        rect metal5 -4.9 -3.2 -4.3 -0.9
        lappend stacks [via_stack_down -4.6 -2.8]
    }
    set index 0
    foreach net [lsort [dict keys $track_spans]] {
        set left [expr {$right_column + 4.0 + 4.0 * $index}]
        incr index
        if {$net ne $ring_net} {
            continue
        }
        # TopMetal1 strap down past the sheet, onto its own Metal5 pad
        rect metal6 $left -3.2 [expr {$left + 2.0}] 0.5
        rect metal5 $left -3.2 [expr {$left + 2.0}] -1.2
        rect via5 [expr {$left + 0.69}] -2.1 [expr {$left + 1.31}] -1.48
        lappend stacks [via_stack_down [expr {$left + 1.0}] -2.8]
    }

    # substrate ring, and the stacks down to it
    set bounds [ring_bounds]
    draw_ring cap_cmim $bounds
    set ring_y [expr {[lindex $bounds 1] + 0.25}]
    foreach x $stacks {
        rect metal1 [expr {$x - 0.18}] $ring_y [expr {$x + 0.18}] -2.5
    }
    label_ring $ring_net $bounds

    write_views $structure $name $build $rows
}

# Vias from Metal5 down to Metal1 at x, y, with a pad on every metal between
proc via_stack_down {x y} {
    foreach layer {metal4 metal3 metal2 metal1} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }
    foreach layer {via4 via3 via2 via1} {
        via $layer $x $y
    }
    return $x
}
