# Structure netlister

proc structure_ports {structure} {
    set ports [list [dict get $structure ring]]
    dict for {group terminals} [dict get $structure nets] {
        lappend ports {*}[dict values $terminals]
    }
    return [lsort -unique $ports]
}

proc device_size {device unit} {
    if {$device eq "npn13G2"} {
        return [format "Nx=%d le=0.9u we=0.07u" [dict get $unit nx]]
    }
    return [format "w=%gu l=%gu ng=2" [dict get $unit w] [dict get $unit l]]
}

# One device line per unit, dummies with every terminal on the shared net
proc write_netlist {structure rows name path} {
    set device [dict get $structure device]
    set nets [dict get $structure nets]
    set body [dict get $structure ring]
    set terminals_of [device_terminals $device]
    set shared [dict get [lindex [dict values $nets] 0] [lindex $terminals_of 2]]
    set size [device_size $device [dict get $structure unit]]

    set lines {}
    lappend lines "* $name, written by the ferntile tiler"
    lappend lines ".subckt $name [join [structure_ports $structure] { }]"
    set serial [dict create]
    set dummy_serial 0
    foreach row $rows {
        foreach slot $row {
            if {$slot eq "dummy"} {
                incr dummy_serial
                lappend lines "XDUMMY$dummy_serial $shared $shared $shared $body $device $size"
                continue
            }
            dict incr serial $slot
            set terminals [dict get $nets $slot]
            set connections [lmap terminal $terminals_of {dict get $terminals $terminal}]
            lappend lines [format "X%s_%d %s %s %s %s" $slot [dict get $serial $slot] \
                [join $connections " "] $body $device $size]
        }
    }
    lappend lines ".ends $name"

    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
