# npn13G2 leaf cells
#
# The kit's npn13G2 cell is read from its library at build time, with its
# own layers kept, because every npn that Magic writes is refused by the
# kit's deck. This leaf places that cell and draws the substrate ring
# contacts, the ring metal and the emitter ties around it.

set tiler_dir [file join [file dirname [file dirname [file normalize [info script]]]] tiler]
source [file join $tiler_dir rules.tcl]
source [file join $tiler_dir paint.tcl]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc draw_npn {name dummy} {
    global rule kit layout
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
    getcell npn13G2 child 0 0
    set x $kit(npn_ring_x)
    set bottom $kit(npn_ring_bottom)
    set top $kit(npn_ring_top)

    # ring contacts on the kit cell's substrate ring
    set half [expr {$rule(Cnt.a) / 2}]
    rect psc [expr {-$x - $half}] [expr {$bottom - $half}] [expr {-$x + $half}] [expr {$top + $half}]
    rect psc [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}]
    rect psc [expr {-$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$bottom + $half}]
    rect psc [expr {-$x - $half}] [expr {$top - $half}] [expr {$x + $half}] [expr {$top + $half}]

    # ring metal over the whole ring, so that neighbours merge
    set half [expr {$kit(npn_ring_width) / 2}]
    rect metal1 [expr {-$x - $half}] [expr {$bottom - $half}] [expr {-$x + $half}] [expr {$top + $half}]
    rect metal1 [expr {$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$top + $half}]
    rect metal1 [expr {-$x - $half}] [expr {$bottom - $half}] [expr {$x + $half}] [expr {$bottom + $half}]
    rect metal1 [expr {-$x - $half}] [expr {$top - $half}] [expr {$x + $half}] [expr {$top + $half}]

    # emitter to the ring on both sides
    set reach [expr {$x + $layout(via_side) / 2 + $rule(M2.c1)}]
    set tie [expr {$layout(npn_tie_width) / 2}]
    rect metal2 -$reach -$tie $reach $tie
    foreach side [list -$x $x] {
        via via1 $side 0
    }

    if {$dummy} {
        # collector and base to the ring
        set column [expr {$layout(column_width) / 2}]
        rect metal1 -$column $kit(npn_collector_top) $column [expr {$top - $half}]
        rect metal1 -$column [expr {$bottom + $half}] $column $kit(npn_base_bottom)
    }

    property device npn13G2
    property dummy $dummy
    save leaf/$name
    puts "drew leaf/$name.mag"
}

draw_npn npn13g2_nx1 0
draw_npn npn13g2_nx1_dummy 1
quit -noprompt
