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

# Keys of a dict file, and the commands that it may use
set structure_keys {device unit groups pattern rows dummies nets ring}
set file_commands {dict list set concat}
set command_limit 100

# A net is a plain lower-case identifier, a group an upper-case one
set net_pattern {^[a-z][a-z0-9_]*$}
set group_pattern {^[A-Z][A-Z0-9]*$}
set count_pattern {^[1-9][0-9]*$}

# dict create in the sandbox keeps its arguments as given, so that a
# repeated key stays visible instead of silently replacing the first
proc sandbox_dict {subcommand args} {
    if {$subcommand ne "create"} {
        error "dict $subcommand is not allowed in a structure file; only dict create"
    }
    if {[llength $args] % 2} {
        error "dict create has a key without a value"
    }
    return $args
}

# Interpreter for one dict file: no loops, no procedures, no files, and a
# limit on the commands that it runs. Compiled loops such as while 1 {} run
# no command at all, so the limit alone would not stop them, and every
# command that could loop or wait is hidden instead.
proc structure_sandbox {} {
    global file_commands command_limit
    set sandbox [interp create -safe]
    set commands [$sandbox eval {info commands}]
    set spaces [$sandbox eval {namespace children ::}]
    $sandbox eval {rename ::tcl::info::cmdcount ::command_count}
    foreach command [concat $commands command_count] {
        if {$command ni $file_commands || $command eq "dict"} {
            $sandbox hide $command
        }
    }
    foreach space $spaces {
        $sandbox invokehidden namespace delete $space
    }
    interp alias $sandbox dict {} sandbox_dict
    interp recursionlimit $sandbox 20
    interp limit $sandbox command -value [expr {[$sandbox invokehidden command_count] + $command_limit}]
    return $sandbox
}

# A structure's name becomes a cell, a subcircuit and a file name
proc check_structure_name {path leaf_dir} {
    set file [file tail $path]
    if {![regexp {^[a-z0-9_]+\.tcl$} $file]} {
        refuse "structure file \"$path\" is not accepted; accepted values: NAME.tcl with NAME of lower-case letters, digits and underscores"
    }
    set name [file rootname $file]
    set leaves [lmap leaf [glob -nocomplain -directory $leaf_dir *.mag] {file rootname [file tail $leaf]}]
    if {$name in $leaves} {
        refuse "structure file $path has the name of the leaf cell $name; accepted values: a name that no leaf cell has"
    }
}

# Read a dict from a file, in a safe interpreter
proc read_structure {path} {
    global command_limit
    if {![file isfile $path] || ![file readable $path]} {
        refuse "no structure file $path; accepted values: a readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sandbox [structure_sandbox]
    set failed [catch {$sandbox eval $text} value options]
    interp delete $sandbox
    if {$failed} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {TCL LIMIT COMMANDS}} {
            refuse "$path is not a structure dict: it runs more than $command_limit commands; accepted values: at most $command_limit commands"
        }
        if {[lrange [dict get $options -errorcode] 0 2] eq {TCL LOOKUP COMMAND}} {
            refuse "$path is not a structure dict: $value; accepted values: dict create, list, set and concat, the only commands that a structure file may use"
        }
        refuse "$path is not a structure dict: $value; accepted values: one Tcl dict of the structure keys"
    }
    if {[catch {llength $value} size] || $size == 0 || $size % 2} {
        refuse "$path is not a structure dict; accepted values: one Tcl dict of the structure keys"
    }
    check_keys $value $path "$path: key KEY is given twice"
    return $value
}

# A dict given as a list, refused for an odd length or a repeated key; the
# message names a repeated key where the template says KEY
proc check_keys {value what repeated} {
    if {[catch {llength $value} size] || $size % 2} {
        refuse "$what: $value is not a list of names and values; accepted values: NAME VALUE pairs"
    }
    set seen {}
    foreach {name -} $value {
        if {$name in $seen} {
            refuse "[string map [list KEY $name] $repeated]; accepted values: each key once"
        }
        lappend seen $name
    }
    return $seen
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

# Leaf catalogue: every unit drawn in leaf/, values spelled as in the file name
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
            if {![regexp "^${key}(\[0-9\]+(p\[0-9\]+)?)\$" $field -> value]} {
                set unit {}
                break
            }
            lappend unit $key [string map {p .} $value]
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
        append name [string map {. p} [format "_%s%g" $key [dict get $unit $key]]]
    }
    return $name
}

# Two dicts alike key by key, each value spelled exactly alike
proc same_spelling {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {key value} $a {
        if {![dict exists $b $key] || [dict get $b $key] ne $value} {
            return 0
        }
    }
    return 1
}

proc entry_rows {entry} {
    return [expr {[dict exists $entry rows] ? [dict get $entry rows] : ""}]
}

# Check a dict against the catalogue and the accepted table
proc check_structure {structure leaf_dir} {
    check_structure_keys $structure
    set device [check_device $structure]
    set pattern [check_pattern $structure]
    set dummies [check_dummies $structure]
    set row_count [check_rows $structure $pattern]
    set groups [check_groups $structure $device $pattern $row_count]
    set unit [check_unit $structure $device $leaf_dir]
    check_accepted $device $unit $groups $pattern $row_count $dummies
    check_nets $structure $device $groups
    check_ring $structure $device
    check_connections $structure $device $groups [dict get $structure nets]
    return 1
}

proc check_structure_keys {structure} {
    global structure_keys
    set accepted [join_values $structure_keys]
    foreach key [dict keys $structure] {
        if {$key ni $structure_keys} {
            refuse "key $key is not a structure key; accepted keys: $accepted"
        }
    }
    foreach key {device unit groups pattern dummies nets ring} {
        if {![dict exists $structure $key]} {
            refuse "key $key is missing; accepted keys: $accepted"
        }
    }
}

proc accepted_values {key} {
    global accepted
    return [lsort -unique [lmap entry $accepted {dict get $entry $key}]]
}

proc check_device {structure} {
    set devices [accepted_values device]
    set device [dict get $structure device]
    if {$device ni $devices} {
        refuse "key device: $device is not accepted; accepted values: [join_values $devices]"
    }
    return $device
}

proc check_pattern {structure} {
    set patterns {ABBA interdigitated common_centroid}
    set pattern [dict get $structure pattern]
    if {$pattern ni $patterns} {
        refuse "key pattern: $pattern is not accepted; accepted values: [join_values $patterns]"
    }
    return $pattern
}

proc check_dummies {structure} {
    set dummies [dict get $structure dummies]
    if {![regexp {^(0|[1-9][0-9]*)$} $dummies]} {
        refuse "key dummies: $dummies is not a count; accepted values: 0 or more, in digits"
    }
    return $dummies
}

# rows, for the two-dimensional pattern only
proc check_rows {structure pattern} {
    global count_pattern
    if {$pattern ne "common_centroid"} {
        if {[dict exists $structure rows]} {
            refuse "key rows is not accepted under $pattern; accepted values: no rows key, a single row"
        }
        return 1
    }
    if {![dict exists $structure rows]} {
        refuse "key rows is missing; accepted values: 2 or more under common_centroid"
    }
    set row_count [dict get $structure rows]
    if {![regexp $count_pattern $row_count] || $row_count < 2} {
        refuse "key rows: $row_count is not accepted; accepted values: 2 or more under common_centroid"
    }
    return $row_count
}

proc check_groups {structure device pattern row_count} {
    global group_pattern count_pattern
    set groups [dict get $structure groups]
    check_keys $groups "key groups" "key groups: group KEY is given twice"
    if {[dict size $groups] < 2} {
        refuse "key groups: $groups is not accepted; accepted values: two or more groups, each with its unit count"
    }
    dict for {group count} $groups {
        if {![regexp $group_pattern $group]} {
            refuse "key groups: $group is not a group name; accepted values: an upper-case letter, then upper-case letters and digits"
        }
        if {![regexp $count_pattern $count]} {
            refuse "key groups: group $group has count $count; accepted values: 1 or more, in digits"
        }
        if {$pattern eq "ABBA" && $count % 2 != 0} {
            refuse "key groups: group $group has an odd count $count under ABBA; accepted values: even counts"
        }
        if {[is_mos $device] && $count % $row_count != 0} {
            refuse "key groups: group $group has $count units, not a multiple of $row_count rows; accepted values: multiples of $row_count"
        }
    }
    return $groups
}

# unit against the leaf catalogue
proc check_unit {structure device leaf_dir} {
    set unit [dict get $structure unit]
    set keys [device_keys $device]
    set names [check_keys $unit "key unit" "key unit: key KEY is given twice"]
    if {[lsort $names] ne [lsort $keys]} {
        refuse "key unit: $unit is not a unit of $device; accepted keys: [join_values $keys]"
    }
    set units [leaf_units $leaf_dir $device]
    foreach candidate $units {
        if {[same_spelling $candidate $unit]} {
            return $unit
        }
    }
    refuse "key unit: $unit has no leaf for $device; accepted values: [join_values $units]"
}

# accepted table, key by key, every value spelled as the table spells it
proc check_accepted {device unit groups pattern row_count dummies} {
    global accepted
    set matches [lmap entry $accepted {
        expr {[dict get $entry device] eq $device ? $entry : [continue]}
    }]
    set step [lmap entry $matches {
        expr {[same_spelling [dict get $entry unit] $unit] ? $entry : [continue]}
    }]
    if {[llength $step] == 0} {
        refuse "key unit: $unit is not accepted for $device; accepted values: [join_values [lsort -unique [lmap entry $matches {dict get $entry unit}]]]"
    }
    set matches $step
    set step [lmap entry $matches {
        expr {[same_spelling [dict get $entry groups] $groups] ? $entry : [continue]}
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
    if {$pattern eq "common_centroid"} {
        set step [lmap entry $matches {
            expr {[entry_rows $entry] eq $row_count ? $entry : [continue]}
        }]
        if {[llength $step] == 0} {
            refuse "key rows: $row_count is not accepted here; accepted values: [join_values [lsort -unique [lmap entry $matches {entry_rows $entry}]]]"
        }
        set matches $step
    }
    set step [lmap entry $matches {
        expr {[dict get $entry dummies] eq $dummies ? $entry : [continue]}
    }]
    if {[llength $step] == 0} {
        refuse "key dummies: $dummies is not accepted here; accepted values: [join_values [lsort -unique [lmap entry $matches {dict get $entry dummies}]]]"
    }
}

# nets: every group and terminal named once, plain names, and only the
# connections that the leaves and the tiler's wiring can build
proc check_nets {structure device groups} {
    global net_pattern
    set terminals_of [device_terminals $device]
    set wanted "{[join [lmap terminal $terminals_of {list $terminal NET}]]} for each group"
    set nets [dict get $structure nets]
    check_keys $nets "key nets" "key nets: group KEY is given twice"
    foreach group [dict keys $nets] {
        if {![dict exists $groups $group]} {
            refuse "key nets: group $group is not in groups; accepted values: [join_values [dict keys $groups]]"
        }
    }
    dict for {group count} $groups {
        if {![dict exists $nets $group]} {
            refuse "key nets: group $group has no nets; accepted values: $wanted"
        }
        set terminals [dict get $nets $group]
        set names [check_keys $terminals "key nets" "key nets: terminal KEY of group $group is given twice"]
        foreach terminal $names {
            if {$terminal ni $terminals_of} {
                refuse "key nets: $terminal is not a terminal of $device (group $group); accepted values: [join_values $terminals_of]"
            }
        }
        foreach terminal $terminals_of {
            if {![dict exists $terminals $terminal]} {
                refuse "key nets: group $group has no $terminal net; accepted values: $wanted"
            }
            set net [dict get $terminals $terminal]
            if {![regexp $net_pattern $net]} {
                refuse "key nets: group $group has $terminal net \"$net\", not a plain name; accepted values: a lower-case letter, then lower-case letters, digits and underscores"
            }
        }
    }
}

# Terminal nets of every group, in groups order
proc group_nets {groups nets terminal} {
    return [lmap group [dict keys $groups] {dict get $nets $group $terminal}]
}

proc check_connections {structure device groups nets} {
    lassign [device_terminals $device] output - shared
    if {$device in {rppd rhigh}} {
        lassign {a b} output shared
    }
    if {$device eq "cap_cmim"} {
        lassign {top bottom} output shared
    }

    # each group drives its own output
    set outputs [group_nets $groups $nets $output]
    if {[llength [lsort -unique $outputs]] != [llength $outputs]} {
        refuse "key nets: each group needs its own $output net; given [join_values $outputs]; accepted values: a $output net of its own for each group"
    }

    # one shared source diffusion, one bottom plate
    set sources [group_nets $groups $nets $shared]
    if {[is_mos $device] && [llength [lsort -unique $sources]] != 1} {
        refuse "key nets: groups share source diffusion and need one s net; given [join_values $sources]; accepted values: one s net for every group"
    }
    if {$device eq "cap_cmim" && [llength [lsort -unique $sources]] != 1} {
        refuse "key nets: groups share one bottom plate and need one bottom net; given [join_values $sources]; accepted values: one bottom net for every group"
    }

    # a device with both ends on one net is shorted out
    dict for {group count} $groups {
        if {[dict get $nets $group $output] eq [dict get $nets $group $shared]} {
            refuse "key nets: group $group has $output and $shared on one net, [dict get $nets $group $output]; accepted values: two different nets"
        }
    }

    if {$device in {rppd rhigh}} {
        check_ladder_nets $groups $nets
    }
}

# The ladder names the inner nodes of each chain after its group, and the
# centroid report tells two chains apart by their ends
proc check_ladder_nets {groups nets} {
    set inner {}
    dict for {group count} $groups {
        for {set index 1} {$index < $count} {incr index} {
            lappend inner "[string tolower $group]_$index"
        }
    }
    set pairs {}
    dict for {group count} $groups {
        set ends [list [dict get $nets $group a] [dict get $nets $group b]]
        foreach net $ends {
            if {$net in $inner} {
                refuse "key nets: group $group has net $net, which the ladder uses for an inner node; accepted values: names other than [join_values $inner]"
            }
        }
        set pair [lsort $ends]
        if {$pair in $pairs} {
            refuse "key nets: two groups join the same nets [join_values $pair]; accepted values: each group its own pair of ends"
        }
        lappend pairs $pair
    }
}

# The ring is the body of every device: the well of a pmos structure, the
# substrate (vss) of every other one
proc check_ring {structure device} {
    global net_pattern
    set ring [dict get $structure ring]
    if {![regexp $net_pattern $ring]} {
        refuse "key ring: \"$ring\" is not a net name; accepted values: a lower-case letter, then lower-case letters, digits and underscores"
    }
    set nets [dict get $structure nets]
    set forbidden [expr {[is_mos $device] ? {d g} : ($device eq "npn13G2" ? {c b} : {})}]
    dict for {group terminals} $nets {
        foreach terminal $forbidden {
            if {[dict get $terminals $terminal] eq $ring} {
                refuse "key ring: $ring is the $terminal net of group $group; the ring is the body of every device and cannot be a [join $forbidden { or }] net; accepted values: a net that is no [join $forbidden { or }] net"
            }
        }
    }
    if {$device eq "sg13_hv_pmos"} {
        if {$ring eq "vss"} {
            refuse "key ring: a pmos well ring cannot be on vss, the substrate net; accepted values: any net but vss and the d and g nets"
        }
        return
    }
    if {$ring ne "vss"} {
        refuse "key ring: $ring is not accepted for a substrate ring of $device; accepted values: vss"
    }

    # the npn leaf ties every emitter to its substrate ring
    if {$device eq "npn13G2"} {
        dict for {group terminals} $nets {
            if {[dict get $terminals e] ne $ring} {
                refuse "key nets: group $group has emitter net [dict get $terminals e]; the npn leaf ties every emitter to the ring; accepted values: e $ring"
            }
        }
    }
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
        refuse "key groups: more than one odd count per row ([join_values $odd]) cannot be placed symmetrically; accepted values: at most one odd count"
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
        refuse "key groups: an npn array takes two groups; given [dict keys $groups]; accepted values: two groups"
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
            refuse "key rows: group $minor has an odd count on a grid of $row_count by $columns with no centre cell; accepted values: an even count, or an odd grid"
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
