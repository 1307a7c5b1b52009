# Resistor strip and capacitor plate leaves

set tiler_dir [file join [file dirname [file dirname [file normalize [info script]]]] tiler]
source [file join $tiler_dir rules.tcl]
source [file join $tiler_dir paint.tcl]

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
    global rule layout
    # Magic takes a dot in a cell name for a file extension, so 0.5 is written 0p5
    set name [string map {. p} [format "%s_w%g_l%g" $kind $w $l]]
    if {$dummy} {
        append name _dummy
    }
    start_leaf $name
    set half [expr {$w / 2.0}]
    set body [dict get {rppd ppolyres rhigh xpolyres} $kind]

    # body and heads
    set space [strip_contact_space $kind]
    set head [expr {$space + $rule(Cnt.a) + $rule(Cnt.d)}]
    rect $body -$half 0 $half $l
    rect poly -$half -$head $half 0
    rect poly -$half $l $half [expr {$l + $head}]
    set contact [expr {$half - $rule(Cnt.d)}]
    set metal [expr {$contact + $rule(M1.c1)}]
    foreach y [list [expr {-$space - $rule(Cnt.a)}] [expr {$l + $space}]] {
        rect polycont -$contact $y $contact [expr {$y + $rule(Cnt.a)}]
        rect metal1 -$metal [expr {$y - $rule(Cnt.d)}] $metal [expr {$y + $rule(Cnt.a) + $rule(Cnt.d)}]
    }

    if {$dummy} {
        # both heads joined over the strip, inside its own footprint
        set column [expr {$layout(column_width) / 2}]
        rect metal1 -$column -$head $column [expr {$l + $head}]
    }
    finish_leaf $name [list device $kind unit_w $w unit_l $l dummy $dummy]
}

# One square MIM plate on its Metal5 bottom plate, top contact to TopMetal1
proc draw_plate {side dummy} {
    global rule layout
    set name [format "cmim_w%g_l%g" $side $side]
    if {$dummy} {
        append name _dummy
    }
    start_leaf $name
    set bottom $rule(MIM.c)
    set inset $layout(plate_contact_inset)
    rect metal5 -$bottom -$bottom [expr {$side + $bottom}] [expr {$side + $bottom}]
    rect mimcap 0 0 $side $side
    rect mimcapcontact $inset $inset [expr {$side - $inset}] [expr {$side - $inset}]
    finish_leaf $name [list device cap_cmim unit_w $side unit_l $side dummy $dummy]
}

foreach {kind w l} {rppd 1 20 rppd 0.5 20 rhigh 1 10} {
    draw_strip $kind $w $l 0
    draw_strip $kind $w $l 1
}
draw_plate 8 0
draw_plate 8 1
quit -noprompt
