# MOS leaf cells
#
# Each unit is two gate fingers around one drain. The source columns sit on
# the abutment edges and are painted whole, so that the next unit's column
# lands on exactly the same shapes and the two share one diffusion.

source [file join [file dirname [file dirname [file normalize [info script]]]] tiler paint.tcl]

# Draw one unit, or its dummy form
proc draw_unit {device w l dummy} {
    set finger [expr {$w / 2.0}]
    set pitch [expr {2 * $l + 0.76}]
    set centre [expr {$pitch / 2.0}]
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

    # diffusion and gates
    rect $diff -0.19 0 [expr {$pitch + 0.19}] $finger
    rect $fet 0.19 0 [expr {0.19 + $l}] $finger
    rect $fet [expr {0.57 + $l}] 0 [expr {0.57 + 2 * $l}] $finger

    # source and drain contacts
    set top [expr {$finger - 0.07}]
    foreach x [list 0 $centre $pitch] {
        rect $contact [expr {$x - 0.08}] 0.07 [expr {$x + 0.08}] $top
        rect metal1 [expr {$x - 0.13}] 0.02 [expr {$x + 0.13}] [expr {$finger - 0.02}]
    }

    # gate extensions, bar and contacts
    set endcap [expr {$finger + 0.18}]
    rect poly 0.19 -0.25 [expr {0.19 + $l}] 0
    rect poly 0.19 $finger [expr {0.19 + $l}] $endcap
    rect poly [expr {0.57 + $l}] -0.25 [expr {0.57 + 2 * $l}] 0
    rect poly [expr {0.57 + $l}] $finger [expr {0.57 + 2 * $l}] $endcap
    rect poly 0.19 -0.55 [expr {$pitch - 0.19}] -0.25
    rect polycont 0.38 -0.48 [expr {$pitch - 0.38}] -0.32

    if {$dummy} {
        # tie gate, drain and both sources together
        rect metal1 -0.13 -0.53 [expr {$pitch + 0.13}] -0.27
        rect metal1 -0.13 0.02 0.13 -0.27
        rect metal1 [expr {$pitch - 0.13}] 0.02 [expr {$pitch + 0.13}] -0.27
        set strap [expr {$finger + 0.25}]
        foreach x [list 0 $centre $pitch] {
            rect metal1 [expr {$x - 0.13}] [expr {$finger - 0.02}] [expr {$x + 0.13}] [expr {$strap + 0.26}]
        }
        rect metal1 -0.13 $strap [expr {$pitch + 0.13}] [expr {$strap + 0.26}]
    } else {
        rect metal1 0.33 -0.53 [expr {$pitch - 0.33}] -0.27
    }

    # well, wide enough that abutted units merge
    if {$device eq "hvpmos"} {
        rect nwell -0.81 -1.17 [expr {$pitch + 0.81}] [expr {$finger + 0.80}]
    }

    property device [expr {$device eq "hvnmos" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    property unit_w [format %g $w]
    property unit_l [format %g $l]
    property dummy $dummy
    save leaf/$name
    puts "drew leaf/$name.mag (pitch [format %.3f $pitch] um)"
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
