# Structure netlister

proc structure_ports {structure} {
    set ports [list [dict get $structure ring]]
    dict for {group terminals} [dict get $structure nets] {
        foreach terminal {d g s} {
            lappend ports [dict get $terminals $terminal]
        }
    }
    return [lsort -unique $ports]
}

# One device line per unit, dummies with every terminal on the shared net
proc write_netlist {structure rows name path} {
    set device [dict get $structure device]
    set unit [dict get $structure unit]
    set nets [dict get $structure nets]
    set body [dict get $structure ring]
    set shared [dict get [lindex [dict values $nets] 0] s]
    set size [format "w=%gu l=%gu ng=2" [dict get $unit w] [dict get $unit l]]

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
            lappend lines [format "X%s%d %s %s %s %s %s %s" $slot [dict get $serial $slot] \
                [dict get $terminals d] [dict get $terminals g] [dict get $terminals s] $body $device $size]
        }
    }
    lappend lines ".ends $name"

    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
