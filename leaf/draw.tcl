# MOS leaf cells
#
# Each unit is two gate fingers around one drain. The source columns sit on
# the abutment edges and are painted whole, so that the next unit's column
# lands on exactly the same shapes and the two share one diffusion.

set tiler_dir [file join [file dirname [file dirname [file normalize [info script]]]] tiler]
source [file join $tiler_dir rules.tcl]
source [file join $tiler_dir paint.tcl]

# Draw one unit, or its dummy form
proc draw_unit {device w l dummy} {
    global rule layout
    set finger [expr {$w / 2.0}]
    set pitch [mos_pitch $l]
    if {$device eq "hvnmos"} {
        set diff hvndiff
        set contact hvndc
        set fet hvnmos
    } else {
        set diff hvpdiff
        set contact hvpdc
        set fet hvpmos
    }
    set name "${device}_w[format %g $w]_l[format %g $l]"
    if {$dummy} {
        append name _dummy
    }
    load $name -silent
    cellname rename $name $name
    select top cell
    erase *

    draw_fingers $diff $fet $contact $pitch $finger
    draw_gate_bar $pitch $finger
    if {$dummy} {
        tie_dummy $pitch $finger
    } else {
        set start [expr {$layout(gate_contact_start) - $rule(M1.c1)}]
        lassign [gate_metal] bottom top
        rect metal1 $start $bottom [expr {$pitch - $start}] $top
    }

    # well, wide enough that abutted units merge
    if {$device eq "hvpmos"} {
        draw_well $pitch $finger
    }

    property device [expr {$device eq "hvnmos" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    property unit_w [format %g $w]
    property unit_l [format %g $l]
    property dummy $dummy
    save leaf/$name
    puts "drew leaf/$name.mag (pitch [format %.3f $pitch] um)"
}

# Left and right edges of both gates
proc gate_edges {pitch} {
    global layout
    set offset $layout(gate_offset)
    set centre [expr {$pitch / 2.0}]
    return [list $offset [expr {$centre - $offset}] [expr {$centre + $offset}] [expr {$pitch - $offset}]]
}

# Bottom and top of the poly bar below the diffusion
proc gate_bar {} {
    global layout
    set top [expr {-$layout(bar_gap)}]
    return [list [expr {$top - $layout(bar_height)}] $top]
}

# Bottom and top of the gate bar's Metal1
proc gate_metal {} {
    global rule layout
    set contact_top [expr {[lindex [gate_bar] 1] - $rule(Cnt.d)}]
    set bottom [expr {$contact_top - $rule(Cnt.a) - $rule(M1.c1)}]
    return [list $bottom $layout(gate_metal_top)]
}

# Draw the diffusion, both gates, and the contact columns on both sources
# and the drain
proc draw_fingers {diff fet contact pitch finger} {
    global rule layout
    set offset $layout(gate_offset)
    set column [expr {$layout(column_width) / 2}]
    set inset $layout(column_inset)

    # diffusion and gates
    rect $diff -$offset 0 [expr {$pitch + $offset}] $finger
    foreach {left right} [gate_edges $pitch] {
        rect $fet $left 0 $right $finger
    }

    # source and drain contacts
    set half [expr {$rule(Cnt.a) / 2}]
    set top [expr {$finger - $rule(Cnt.c)}]
    foreach x [list 0 [expr {$pitch / 2.0}] $pitch] {
        rect $contact [expr {$x - $half}] $rule(Cnt.c) [expr {$x + $half}] $top
        rect metal1 [expr {$x - $column}] $inset [expr {$x + $column}] [expr {$finger - $inset}]
    }
}

# Draw the gate extensions, the bar joining them and its contact
proc draw_gate_bar {pitch finger} {
    global rule layout
    set offset $layout(gate_offset)
    set endcap [expr {$finger + $rule(Gat.c)}]
    lassign [gate_bar] bar_bottom bar_top
    foreach {left right} [gate_edges $pitch] {
        rect poly $left $bar_top $right 0
        rect poly $left $finger $right $endcap
    }
    rect poly $offset $bar_bottom [expr {$pitch - $offset}] $bar_top
    set contact_top [expr {$bar_top - $rule(Cnt.d)}]
    set start $layout(gate_contact_start)
    rect polycont $start [expr {$contact_top - $rule(Cnt.a)}] [expr {$pitch - $start}] $contact_top
}

# Tie gate, drain and both sources of a dummy together
proc tie_dummy {pitch finger} {
    global layout
    set column [expr {$layout(column_width) / 2}]
    set inset $layout(column_inset)
    lassign [gate_metal] bottom top
    rect metal1 -$column $bottom [expr {$pitch + $column}] $top
    rect metal1 -$column $inset $column $top
    rect metal1 [expr {$pitch - $column}] $inset [expr {$pitch + $column}] $top
    set strap [expr {$finger + $layout(bar_gap)}]
    set strap_top [expr {$strap + $layout(column_width)}]
    foreach x [list 0 [expr {$pitch / 2.0}] $pitch] {
        rect metal1 [expr {$x - $column}] [expr {$finger - $inset}] [expr {$x + $column}] $strap_top
    }
    rect metal1 -$column $strap [expr {$pitch + $column}] $strap_top
}

# NWell around the diffusion and the gate poly, by NW.c1
proc draw_well {pitch finger} {
    global rule layout
    set well $rule(NW.c1)
    set offset $layout(gate_offset)
    set bottom [expr {[lindex [gate_bar] 0] - $well}]
    set top [expr {$finger + $rule(Gat.c) + $well}]
    rect nwell [expr {-$offset - $well}] $bottom [expr {$pitch + $offset + $well}] $top
}

# Catalogue of units (W is the unit's total width over both fingers)
set catalogue {
    hvpmos 4 20
    hvnmos 4 20
    hvpmos 16 4
}

foreach {device w l} $catalogue {
    draw_unit $device $w $l 0
    draw_unit $device $w $l 1
}
quit -noprompt
