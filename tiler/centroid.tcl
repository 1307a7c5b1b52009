# Centroid report from Magic's extraction

# Flatten, extract and read the devices back
proc write_centroid {structure name path ext_dir} {
    set flat ${name}_flat
    select top cell
    flatten $flat
    load $flat
    set here [pwd]
    cd $ext_dir
    extract no all
    extract all
    cd $here
    set devices [read_ext_devices [file join $ext_dir $flat.ext]]
    load $name

    set lines [list "# $name: group centroids in um, from Magic's extraction of the built layout"]
    set kind [dict get $structure device]
    set named [structure_ports $structure]
    dict for {group terminals} [dict get $structure nets] {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        if {$kind in {rppd rhigh}} {
            set members [chain_devices $devices [dict get $terminals a] [dict get $terminals b] \
                $named [dict get $structure groups $group]]
        } else {
            set members [lmap device $devices {
                expr {[device_in_group $kind [lindex $device 2] $terminals] ? $device : [continue]}
            }]
        }
        foreach device $members {
            lassign $device x y terminal_nets
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr count
        }
        if {$count == 0} {
            error "centroid: no extracted device of group $group ($terminals)"
        }
        lappend lines [format "group %s devices %d x %.4f y %.4f" $group $count \
            [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Match a MOS on its gate and both diffusions, an npn on its base and
# collector (Magic leaves the npn13G2 emitter unconnected), a MIM on its
# top and bottom plates
proc device_in_group {kind terminal_nets terminals} {
    lassign $terminal_nets - control first second
    switch $kind {
        npn13G2 {
            return [expr {$control eq [dict get $terminals b] && $second eq [dict get $terminals c]}]
        }
        cap_cmim {
            return [expr {$control eq [dict get $terminals top] && $first eq [dict get $terminals bottom]}]
        }
    }
    set diffusions [lsort [list [dict get $terminals d] [dict get $terminals s]]]
    return [expr {$control eq [dict get $terminals g] && [lsort [list $first $second]] eq $diffusions}]
}

# Walk a series chain of two-terminal devices from one end to the other.
# Its inner nodes carry names that Magic makes up, so the walk passes only
# through nets that the dict does not name, and a strip with both ends on
# one net (a dummy) is never taken.
proc chain_devices {devices first last named count} {
    for {set start 0} {$start < [llength $devices]} {incr start} {
        set ends [lrange [lindex $devices $start 2] 2 3]
        if {$first ni $ends || [lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        set members [list [lindex $devices $start]]
        set used [list $start]
        set net [lindex $ends [expr {[lindex $ends 0] eq $first ? 1 : 0}]]
        while {$net ne $last && $net ni $named && [llength $members] < $count} {
            set found -1
            for {set index 0} {$index < [llength $devices]} {incr index} {
                set ends [lrange [lindex $devices $index 2] 2 3]
                if {$index ni $used && $net in $ends && [lindex $ends 0] ne [lindex $ends 1]} {
                    set found $index
                    break
                }
            }
            if {$found < 0} {
                break
            }
            lappend members [lindex $devices $found]
            lappend used $found
            set net [lindex $ends [expr {[lindex $ends 0] eq $net ? 1 : 0}]]
        }
        if {$net eq $last && [llength $members] == $count} {
            return $members
        }
    }
    error "centroid: no chain of $count strips from net $first to $last"
}

# Each device's gate centre in um and its substrate, gate and diffusion nets
proc read_ext_devices {path} {
    global layout
    set channel [open $path r]
    set scale 1.0
    set devices {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $line -> rscale cscale lscale]} {
            # lambda in centimicrons
            set scale [expr {$lscale / $layout(centimicrons_per_um)}]
        }
        if {![string match "device *" $line]} {
            continue
        }
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $fields - kind model x1 y1 x2 y2
        if {$model in {npn13g2 rppd rhigh cap_cmim}} {
            # a corner that Magic reports alike in every unit
            set length 0
            set width 0
        } else {
            set length [lindex [regexp -inline {\ml=([0-9.]+)} $line] 1]
            set width [lindex [regexp -inline {\mw=([0-9.]+)} $line] 1]
            if {$length eq "" || $width eq ""} {
                error "centroid: no l or w in $path: $line"
            }
        }
        set quoted [lmap field $fields {
            expr {[string index $field 0] eq "\"" ? [string trim $field \"] : [continue]}
        }]
        # Magic gives the gate's lower-left corner, and every leaf draws its
        # gates with the length along x
        lappend devices [list [expr {($x1 + $length / 2.0) * $scale}] [expr {($y1 + $width / 2.0) * $scale}] $quoted]
    }
    close $channel
    return $devices
}
