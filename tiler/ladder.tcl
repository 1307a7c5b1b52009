# Resistor ladder

# Head of unit number index (from 1) that a chain enters by
proc entry_side {index} {
    return [expr {$index % 2 ? "bottom" : "top"}]
}

proc exit_side {index} {
    return [expr {$index % 2 ? "top" : "bottom"}]
}

# Pack intervals into track rows, first fit from the left
proc pack_rows {segments} {
    global layout
    set ends {}
    set packed {}
    foreach segment [lsort -real -index 2 $segments] {
        lassign $segment net side start end
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + $layout(track_space) > $start} {
            incr row
        }
        if {$row == [llength $ends]} {
            lappend ends $end
        } else {
            lset ends $row $end
        }
        lappend packed [concat $segment $row]
    }
    return $packed
}

proc tile_ladder {structure name build} {
    global root layout
    set device [dict get $structure device]
    set unit [dict get $structure unit]
    set leaf [leaf_name $device $unit]
    set length [dict get $unit l]
    set pitch [strip_pitch [dict get $unit w]]
    set ring_net [dict get $structure ring]
    set rows [rows $structure]
    set row [lindex $rows 0]

    addpath [file join $root leaf]
    load $name -silent
    select top cell
    erase *

    # strips on the pitch
    for {set index 0} {$index < [llength $row]} {incr index} {
        set cell [expr {[lindex $row $index] eq "dummy" ? "${leaf}_dummy" : $leaf}]
        box [um [expr {$index * $pitch}]] 0 [um [expr {$index * $pitch}]] 0
        getcell $cell child 0 0
    }

    # tracks, straps, ring and its tie
    set segments [ladder_segments $structure $row $pitch]
    set track_spans [draw_ladder_tracks $segments $device $length]
    set strap_x [draw_straps $track_spans [expr {[llength $row] * $pitch + $layout(ladder_strap_offset)}]]
    set bounds [ring_bounds]
    draw_ring $device $bounds
    tie_ring $strap_x $track_spans $ring_net $bounds
    label_ring $ring_net $bounds

    write_views $structure $name $build $rows
}

# Net segments: net, side, span, head positions, terminal or inner
proc ladder_segments {structure row pitch} {
    global layout
    set far 1e6
    set reach [expr {$layout(track_width) / 2}]
    set segments {}
    dict for {group chain} [ladder_chains $structure $row] {
        lassign $chain slots nodes
        set count [llength $slots]
        set first [expr {[lindex $slots 0] * $pitch}]
        set last [expr {[lindex $slots end] * $pitch}]
        lappend segments [list [lindex $nodes 0] bottom [expr {$first - $reach}] $far [list $first] terminal]
        lappend segments [list [lindex $nodes end] [exit_side $count] [expr {$last - $reach}] $far [list $last] terminal]
        for {set index 1} {$index < $count} {incr index} {
            set left [expr {[lindex $slots [expr {$index - 1}]] * $pitch}]
            set right [expr {[lindex $slots $index] * $pitch}]
            lappend segments [list [lindex $nodes $index] [exit_side $index] \
                [expr {$left - $reach}] [expr {$right + $reach}] [list $left $right] inner]
        }
    }
    set dummies [lmap slot [lsearch -all -exact $row dummy] {expr {$slot * $pitch}}]
    if {[llength $dummies]} {
        lappend segments [list [dict get $structure ring] bottom [expr {[lindex $dummies 0] - $reach}] $far $dummies terminal]
    }
    return $segments
}

# Tracks, stubs and vias on each side; inner nodes end on their track, and
# the spans of terminal nets are returned for the straps
proc draw_ladder_tracks {segments device length} {
    global rule layout
    set column [expr {$layout(column_width) / 2}]
    set width $layout(track_width)
    set head_metal [expr {[strip_contact_space $device] - $rule(Cnt.d)}]
    set track_spans [dict create]
    foreach side {top bottom} {
        set packed [pack_rows [lmap segment $segments {
            expr {[lindex $segment 1] eq $side ? $segment : [continue]}
        }]]
        foreach segment $packed {
            lassign $segment net - start end points role track
            if {$side eq "top"} {
                set bottom [expr {$length + $layout(strip_top_track) + $layout(track_step) * $track}]
                set head [expr {$length + $head_metal}]
            } else {
                set bottom [expr {-$layout(strip_bottom_track) - $layout(track_step) * $track}]
                set head -$head_metal
            }
            set top [expr {$bottom + $width}]
            foreach x $points {
                rect metal1 [expr {$x - $column}] [expr {min($head, $bottom)}] [expr {$x + $column}] [expr {max($head, $top)}]
                via via1 $x [expr {$bottom + $width / 2}]
            }
            if {$role eq "inner"} {
                rect metal2 $start $bottom $end $top
            } else {
                dict lappend track_spans $net [list $start $bottom $top]
            }
        }
    }
    return $track_spans
}
