# Structure netlister

proc structure_ports {structure} {
    set ports [list [dict get $structure ring]]
    dict for {group terminals} [dict get $structure nets] {
        lappend ports {*}[dict values $terminals]
    }
    return [lsort -unique $ports]
}

proc device_size {device unit} {
    global rule kit
    if {$device eq "npn13G2"} {
        return [format "Nx=%d le=%gu we=%gu" [dict get $unit nx] $rule(npn13G2.a) $kit(npn_emitter_width)]
    }
    if {$device in {rppd rhigh}} {
        return [format "w=%gu l=%gu b=0" [dict get $unit w] [dict get $unit l]]
    }
    if {$device eq "cap_cmim"} {
        return [format "w=%gu l=%gu" [dict get $unit w] [dict get $unit l]]
    }
    return [format "w=%gu l=%gu ng=2" [dict get $unit w] [dict get $unit l]]
}

# One device line per unit, dummies with every terminal on the shared net
proc write_netlist {structure rows name path} {
    set device [dict get $structure device]
    set nets [dict get $structure nets]
    set body [dict get $structure ring]
    set terminals_of [device_terminals $device]
    set shared [dict get [lindex [dict values $nets] 0] [lindex $terminals_of end]]
    if {$device in {rppd rhigh}} {
        set shared $body
    }
    set size [device_size $device [dict get $structure unit]]

    set lines {}
    lappend lines "* $name, written by the ferntile tiler"
    lappend lines ".subckt $name [join [structure_ports $structure] { }]"
    set serial [dict create]
    set dummy_serial 0
    set ladder [expr {$device in {rppd rhigh}}]

    # a MIM has no bulk terminal
    set bulk [expr {$device eq "cap_cmim" ? {} : $body}]
    foreach row $rows {
        if {$ladder} {
            set chains [ladder_chains $structure $row]
        }
        foreach slot $row {
            if {$slot eq "dummy"} {
                incr dummy_serial
                set connections [lrepeat [llength $terminals_of] $shared]
                lappend lines "XDUMMY$dummy_serial [join [concat $connections $bulk] { }] $device $size"
                continue
            }
            dict incr serial $slot
            set terminals [dict get $nets $slot]
            set connections [lmap terminal $terminals_of {dict get $terminals $terminal}]
            if {$ladder} {
                # each strip joins two neighbouring nodes of its chain
                set nodes [lindex [dict get $chains $slot] 1]
                set index [dict get $serial $slot]
                set connections [lrange $nodes [expr {$index - 1}] $index]
            }
            lappend lines [format "X%s_%d %s %s %s" $slot [dict get $serial $slot] \
                [join [concat $connections $bulk] " "] $device $size]
        }
    }
    lappend lines ".ends $name"

    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
