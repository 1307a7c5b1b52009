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
    set npn [expr {[dict get $structure device] eq "npn13G2"}]
    dict for {group terminals} [dict get $structure nets] {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach device $devices {
            lassign $device x y terminal_nets
            if {![device_in_group $npn $terminal_nets $terminals]} {
                continue
            }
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

# Match on the gate and both diffusions, or on the npn's base and collector,
# because Magic leaves the npn13G2 emitter unconnected
proc device_in_group {npn terminal_nets terminals} {
    lassign $terminal_nets - control first second
    if {$npn} {
        return [expr {$control eq [dict get $terminals b] && $second eq [dict get $terminals c]}]
    }
    set diffusions [lsort [list [dict get $terminals d] [dict get $terminals s]]]
    return [expr {$control eq [dict get $terminals g] && [lsort [list $first $second]] eq $diffusions}]
}

# Each device's gate centre in um and its substrate, gate and diffusion nets
proc read_ext_devices {path} {
    set channel [open $path r]
    set scale 1.0
    set devices {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^scale\s+(\S+)\s+(\S+)\s+(\S+)} $line -> rscale cscale lscale]} {
            # lambda in centimicrons
            set scale [expr {$lscale / 100.0}]
        }
        if {![string match "device *" $line]} {
            continue
        }
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $fields - kind model x1 y1 x2 y2
        if {$model eq "npn13g2"} {
            # the npn's lower-left base corner, alike in every unit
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
