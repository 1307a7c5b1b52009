# Structure dicts: reading, checking and placement
#
# Plain Tcl, so that tclsh can refuse a dict before Magic starts.

set tiler_dir [file dirname [file normalize [info script]]]
source [file join $tiler_dir accepted.tcl]

proc refuse {message} {
    return -code error -errorcode {FERNTILE REFUSED} "tiler: $message"
}

proc join_values {values} {
    return [join $values ", "]
}

# Read a dict from a file, in a safe interpreter
proc read_structure {path} {
    if {![file exists $path]} {
        refuse "no structure file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    set failed [catch {$sandbox eval $text} value]
    interp delete $sandbox
    if {$failed} {
        refuse "$path is not a structure dict: $value"
    }
    if {[catch {dict size $value} size] || $size == 0} {
        refuse "$path is not a structure dict"
    }
    return $value
}

# Leaf prefixes and unit keys of each device
set leaf_kinds {
    sg13_hv_nmos {prefix hvnmos keys {w l}}
    sg13_hv_pmos {prefix hvpmos keys {w l}}
    npn13G2 {prefix npn13g2 keys {nx}}
    rppd {prefix rppd keys {w l}}
    rhigh {prefix rhigh keys {w l}}
    cap_cmim {prefix cmim keys {w l}}
}

proc device_keys {device} {
    global leaf_kinds
    return [dict get $leaf_kinds $device keys]
}

proc device_terminals {device} {
    return [dict get {
        sg13_hv_nmos {d g s} sg13_hv_pmos {d g s} npn13G2 {c b e}
        rppd {a b} rhigh {a b} cap_cmim {top bottom}
    } $device]
}

proc is_mos {device} {
    return [expr {$device in {sg13_hv_nmos sg13_hv_pmos}}]
}

# Leaf catalogue: every unit drawn in leaf/
proc leaf_units {leaf_dir device} {
    global leaf_kinds
    set prefix [dict get $leaf_kinds $device prefix]
    set keys [device_keys $device]
    set units {}
    foreach path [lsort [glob -nocomplain -directory $leaf_dir ${prefix}_*.mag]] {
        set fields [split [file rootname [file tail $path]] _]
        if {[lindex $fields end] eq "dummy" || [llength $fields] != [llength $keys] + 1} {
            continue
        }
        set unit {}
        foreach key $keys field [lrange $fields 1 end] {
            if {![regexp "^${key}(\[0-9.\]+)\$" $field -> value]} {
                set unit {}
                break
            }
            lappend unit $key $value
        }
        if {$unit ne {}} {
            lappend units $unit
        }
    }
    return $units
}

proc leaf_name {device unit} {
    global leaf_kinds
    set name [dict get $leaf_kinds $device prefix]
    foreach key [device_keys $device] {
        append name [format "_%s%g" $key [dict get $unit $key]]
    }
    return $name
}

proc same_unit {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {key value} $a {
        if {![dict exists $b $key] || ![string is double -strict [dict get $b $key]] \
                || $value != [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

proc same_groups {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {group count} $a {
        if {![dict exists $b $group] || [dict get $b $group] != $count} {
            return 0
        }
    }
    return 1
}

proc entry_rows {entry} {
    return [expr {[dict exists $entry rows] ? [dict get $entry rows] : 1}]
}

# Check a dict against the catalogue and the accepted table
proc check_structure {structure leaf_dir} {
    global accepted

    foreach key {device unit groups pattern dummies nets ring} {
        if {![dict exists $structure $key]} {
            refuse "key $key is missing; accepted keys: device, unit, groups, pattern, dummies, nets, ring"
        }
    }

    # device and pattern
    set devices [lsort -unique [lmap entry $accepted {dict get $entry device}]]
    set device [dict get $structure device]
    if {$device ni $devices} {
        refuse "key device: $device is not accepted; accepted values: [join_values $devices]"
    }
    set patterns {ABBA interdigitated common_centroid}
    set pattern [dict get $structure pattern]
    if {$pattern ni $patterns} {
        refuse "key pattern: $pattern is not accepted; accepted values: [join_values $patterns]"
    }

    # dummies
    set dummies [dict get $structure dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        refuse "key dummies: $dummies is not a count; accepted values: 0 or more"
    }

    # rows, for the two-dimensional pattern only
    set row_count 1
    if {$pattern eq "common_centroid"} {
        if {![dict exists $structure rows]} {
            refuse "key rows is missing; accepted values: 2 or more under common_centroid"
        }
        set row_count [dict get $structure rows]
        if {![string is integer -strict $row_count] || $row_count < 2} {
            refuse "key rows: $row_count is not accepted; accepted values: 2 or more under common_centroid"
        }
    } elseif {[dict exists $structure rows] && [dict get $structure rows] != 1} {
        refuse "key rows: [dict get $structure rows] is not accepted under $pattern; accepted values: 1"
    }

    # groups
    set groups [dict get $structure groups]
    if {[catch {dict size $groups}] || [dict size $groups] < 2} {
        refuse "key groups: $groups is not a dict of two or more groups with their unit counts"
    }
    dict for {group count} $groups {
        if {![string is integer -strict $count] || $count < 1} {
            refuse "key groups: group $group has count $count; accepted values: 1 or more"
        }
        if {$pattern eq "ABBA" && $count % 2 != 0} {
            refuse "key groups: group $group has an odd count $count under ABBA; accepted values: even counts"
        }
        if {[is_mos $device] && $count % $row_count != 0} {
            refuse "key groups: group $group has $count units, not a multiple of $row_count rows; accepted values: multiples of $row_count"
        }
    }

    # unit against the leaf catalogue
    set unit [dict get $structure unit]
    set keys [device_keys $device]
    foreach key $keys {
        if {[catch {dict size $unit}] || [catch {dict get $unit $key} value] || ![string is double -strict $value]} {
            refuse "key unit: $unit is not a unit of $device; accepted keys: [join_values $keys]"
        }
    }
    set units [leaf_units $leaf_dir $device]
    set found 0
    foreach candidate $units {
        if {[same_unit $candidate $unit]} {
            set found 1
        }
    }
    if {!$found} {
        refuse "key unit: $unit has no leaf for $device; accepted values: [join_values $units]"
    }

    # accepted table, key by key
    set matches [lmap entry $accepted {
        expr {[dict get $entry device] eq $device ? $entry : [continue]}
    }]
    set matches [lmap entry $matches {
        expr {[same_unit [dict get $entry unit] $unit] ? $entry : [continue]}
    }]
    if {[llength $matches] == 0} {
        set values [lmap entry $accepted {
            expr {[dict get $entry device] eq $device ? [dict get $entry unit] : [continue]}
        }]
        refuse "key unit: $unit is not accepted for $device; accepted values: [join_values [lsort -unique $values]]"
    }
    set step [lmap entry $matches {
        expr {[same_groups [dict get $entry groups] $groups] ? $entry : [continue]}
    }]
    if {[llength $step] == 0} {
        refuse "key groups: $groups is not accepted; accepted values: [join_values [lsort -unique [lmap entry $matches {dict get $entry groups}]]]"
    }
    set matches $step
    set step [lmap entry $matches {
        expr {[dict get $entry pattern] eq $pattern ? $entry : [continue]}
    }]
    if {[llength $step] == 0} {
        refuse "key pattern: $pattern is not accepted here; accepted values: [join_values [lsort -unique [lmap entry $matches {dict get $entry pattern}]]]"
    }
    set matches $step
    set step [lmap entry $matches {
        expr {[entry_rows $entry] == $row_count ? $entry : [continue]}
    }]
    if {[llength $step] == 0} {
        refuse "key rows: $row_count is not accepted here; accepted values: [join_values [lsort -unique [lmap entry $matches {entry_rows $entry}]]]"
    }
    set matches $step
    set step [lmap entry $matches {
        expr {[dict get $entry dummies] == $dummies ? $entry : [continue]}
    }]
    if {[llength $step] == 0} {
        refuse "key dummies: $dummies is not accepted here; accepted values: [join_values [lsort -unique [lmap entry $matches {dict get $entry dummies}]]]"
    }

    # nets: every terminal named, distinct outputs, one shared MOS source
    set terminals_of [device_terminals $device]
    set output [lindex $terminals_of 0]
    set shared [lindex $terminals_of end]
    set nets [dict get $structure nets]
    set sources {}
    set outputs {}
    dict for {group count} $groups {
        if {[catch {dict get $nets $group} terminals]} {
            refuse "key nets: group $group has no nets; accepted values: {[join [lmap terminal $terminals_of {list $terminal NET}]]} for each group"
        }
        foreach terminal $terminals_of {
            if {[catch {dict get $terminals $terminal} net] || ![regexp {^[a-z][a-z0-9_]*$} $net]} {
                refuse "key nets: group $group has no valid $terminal net; accepted values: lower-case names"
            }
        }
        lappend sources [dict get $terminals $shared]
        lappend outputs [dict get $terminals $output]
    }
    if {[is_mos $device] && [llength [lsort -unique $sources]] != 1} {
        refuse "key nets: groups share source diffusion and need one s net; given [join_values $sources]"
    }
    if {$device eq "cap_cmim" && [llength [lsort -unique $sources]] != 1} {
        refuse "key nets: groups share one bottom plate and need one bottom net; given [join_values $sources]"
    }
    if {[llength [lsort -unique $outputs]] != [llength $outputs]} {
        refuse "key nets: each group needs its own $output net; given [join_values $outputs]"
    }
    set ring [dict get $structure ring]
    if {![regexp {^[a-z][a-z0-9_]*$} $ring]} {
        refuse "key ring: $ring is not a net name"
    }
    return 1
}

# Spread the units of each group evenly along a half row
proc spread {counts} {
    set total 0
    dict for {group count} $counts {
        incr total $count
    }
    set slots {}
    for {set index 0} {$index < $total} {incr index} {
        # pick the group that lags most behind its even share
        set best ""
        set best_lag -1e9
        dict for {group count} $counts {
            set placed [llength [lsearch -all -exact $slots $group]]
            if {$placed >= $count} {
                continue
            }
            set lag [expr {double($count) * ($index + 1) / $total - $placed}]
            if {$lag > $best_lag + 1e-9} {
                set best $group
                set best_lag $lag
            }
        }
        lappend slots $best
    }
    return $slots
}

# Unit sequence of one row
proc row_sequence {groups pattern} {
    if {$pattern eq "ABBA"} {
        # half the units spread evenly, then mirrored
        set half [dict create]
        dict for {group count} $groups {
            dict set half $group [expr {$count / 2}]
        }
        set left [spread $half]
        return [concat $left [lreverse $left]]
    }

    # symmetric about the row centre, odd group in the middle
    set half [dict create]
    set odd {}
    dict for {group count} $groups {
        dict set half $group [expr {$count / 2}]
        if {$count % 2} {
            lappend odd $group
        }
    }
    if {[llength $odd] > 1} {
        refuse "key groups: more than one odd count per row ([join_values $odd]) cannot be placed symmetrically"
    }
    set left [spread $half]
    return [concat $left $odd [lreverse $left]]
}

# Swap the two groups of a row, where both have as many units
proc cross {sequence groups} {
    set names [dict keys $groups]
    if {[llength $names] != 2 || [dict get $groups [lindex $names 0]] != [dict get $groups [lindex $names 1]]} {
        return $sequence
    }
    lassign $names first second
    return [lmap slot $sequence {
        expr {$slot eq $first ? $second : $first}
    }]
}

# Grid of a 1:N array, the smaller group in point-symmetric pairs
proc point_symmetric_grid {groups row_count} {
    if {[dict size $groups] != 2} {
        refuse "key groups: an npn array takes two groups; given [dict keys $groups]"
    }
    lassign [lsort -integer -stride 2 -index 1 $groups] minor minor_count major major_count
    set total [expr {$minor_count + $major_count}]
    if {$total % $row_count != 0} {
        refuse "key rows: $total units do not fill $row_count rows; accepted values: divisors of $total"
    }
    set columns [expr {$total / $row_count}]
    set grid [lrepeat $total $major]

    # an odd group takes the centre cell
    set pairs [expr {$minor_count / 2}]
    set half [expr {$total / 2}]
    if {$minor_count % 2} {
        if {$row_count % 2 == 0 || $columns % 2 == 0} {
            refuse "key rows: group $minor has an odd count on a grid of $row_count by $columns with no centre cell"
        }
        lset grid $half $minor
    }

    # spread the pairs over the first half and mirror them
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set index [expr {int(($pair + 0.5) * $half / $pairs)}]
        if {$index == $half} {
            incr index -1
        }
        lset grid $index $minor
        lset grid [expr {$total - 1 - $index}] $minor
    }
    set rows {}
    for {set row 0} {$row < $row_count} {incr row} {
        lappend rows [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $rows
}

# Series chain of each resistor group: its slots in x order and the node
# names from terminal a through the inner nodes to terminal b
proc ladder_chains {structure row} {
    set chains [dict create]
    dict for {group terminals} [dict get $structure nets] {
        set slots [lsearch -all -exact $row $group]
        set nodes [list [dict get $terminals a]]
        for {set index 1} {$index < [llength $slots]} {incr index} {
            lappend nodes "[string tolower $group]_$index"
        }
        lappend nodes [dict get $terminals b]
        dict set chains $group [list $slots $nodes]
    }
    return $chains
}

# Full rows with dummies
proc rows {structure} {
    set groups [dict get $structure groups]
    set pattern [dict get $structure pattern]
    set ends [lrepeat [dict get $structure dummies] dummy]
    if {$pattern ne "common_centroid"} {
        return [list [concat $ends [row_sequence $groups $pattern] $ends]]
    }

    set row_count [dict get $structure rows]
    if {![is_mos [dict get $structure device]]} {
        return [lmap row [point_symmetric_grid $groups $row_count] {concat $ends $row $ends}]
    }

    # every row symmetric, odd rows cross-coupled
    set per_row [dict create]
    dict for {group count} $groups {
        dict set per_row $group [expr {$count / $row_count}]
    }
    set sequence [row_sequence $per_row interdigitated]
    set result {}
    for {set row 0} {$row < $row_count} {incr row} {
        set placed [expr {$row % 2 ? [cross $sequence $per_row] : $sequence}]
        lappend result [concat $ends $placed $ends]
    }
    return $result
}
