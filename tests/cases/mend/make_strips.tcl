# Resistor strips written by Magic

units microns

source [file join [file dirname [file normalize [info script]]] .. .. .. tiler paint.tcl]

# Draw one strip as the resistor leaves are drawn
proc draw_unit {name body w l} {
    load $name -silent
    select top cell
    erase *
    set half [expr {$w / 2.0}]
    rect $body -$half 0 $half $l
    rect poly -$half -0.43 $half 0
    rect poly -$half $l $half [expr {$l + 0.43}]
    foreach y [list -0.36 [expr {$l + 0.2}]] {
        rect polycont [expr {0.07 - $half}] $y [expr {$half - 0.07}] [expr {$y + 0.16}]
        rect metal1 [expr {0.02 - $half}] [expr {$y - 0.07}] [expr {$half - 0.02}] [expr {$y + 0.23}]
    }
}

# Place three units on the leaf pitch of w + 1 um
proc write_strip {kind body w l} {
    set unit [format "%s_w%g_l%g" $kind $w $l]
    draw_unit $unit $body $w $l
    load ${kind}_strip -silent
    select top cell
    erase *
    for {set index 0} {$index < 3} {incr index} {
        set x [expr {$index * ($w + 1.0)}]
        box [um $x] 0 [um $x] 0
        getcell $unit child 0 0
    }
    select top cell
    gds write [file join $::env(FERNTILE_MEND_CASES) ${kind}_strip.gds]
    puts "make_strips: wrote ${kind}_strip.gds"
}

# Let Magic's own generator put two rppd bodies 0.48 um apart in one cell
proc write_pair {} {
    load rppd_pair -silent
    select top cell
    erase *
    box 0 0 0 0
    magic::gencell sg13g2::rppd pair w 1 l 10 nx 2 bar 0
    select top cell
    gds write [file join $::env(FERNTILE_MEND_CASES) rppd_pair.gds]
    puts "make_strips: wrote rppd_pair.gds"
}

write_strip rppd ppolyres 1 20
write_strip rhigh xpolyres 1 10
write_strip poly poly 1 10
write_pair
quit -noprompt
