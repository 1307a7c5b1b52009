# Resistor strip and capacitor plate leaves

source [file join [file dirname [file dirname [file normalize [info script]]]] tiler paint.tcl]

proc start_leaf {name} {
    load $name -silent
    select top cell
    erase *
}

proc finish_leaf {name properties} {
    foreach {key value} $properties {
        property $key $value
    }
    save leaf/$name
    puts "drew leaf/$name.mag"
}

# One straight strip with a contact head at each end, bar 0
proc draw_strip {kind w l dummy} {
    set name [format "%s_w%g_l%g" $kind $w $l]
    if {$dummy} {
        append name _dummy
    }
    start_leaf $name
    set half [expr {$w / 2.0}]
    set body [dict get {rppd ppolyres rhigh xpolyres} $kind]

    # body and heads
    rect $body -$half 0 $half $l
    rect poly -$half -0.43 $half 0
    rect poly -$half $l $half [expr {$l + 0.43}]
    foreach y [list -0.36 [expr {$l + 0.2}]] {
        rect polycont [expr {0.07 - $half}] $y [expr {$half - 0.07}] [expr {$y + 0.16}]
        rect metal1 [expr {0.02 - $half}] [expr {$y - 0.07}] [expr {$half - 0.02}] [expr {$y + 0.23}]
    }

    if {$dummy} {
        # both heads joined over the strip, inside its own footprint
        rect metal1 -0.13 -0.43 0.13 [expr {$l + 0.43}]
    }
    finish_leaf $name [list device $kind unit_w $w unit_l $l dummy $dummy]
}

# One square MIM plate on its Metal5 bottom plate, top contact to TopMetal1
proc draw_plate {side dummy} {
    set name [format "cmim_w%g_l%g" $side $side]
    if {$dummy} {
        append name _dummy
    }
    start_leaf $name
    rect metal5 -0.6 -0.6 [expr {$side + 0.6}] [expr {$side + 0.6}]
    rect mimcap 0 0 $side $side
    rect mimcapcontact 0.2 0.2 [expr {$side - 0.2}] [expr {$side - 0.2}]
    finish_leaf $name [list device cap_cmim unit_w $side unit_l $side dummy $dummy]
}

foreach {kind w l} {rppd 1 20 rhigh 1 10} {
    draw_strip $kind $w $l 0
    draw_strip $kind $w $l 1
}
draw_plate 8 0
draw_plate 8 1
quit -noprompt
