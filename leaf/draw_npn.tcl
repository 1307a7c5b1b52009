# npn13G2 leaf cells
#
# The kit's npn13G2 cell is read from its library at build time, with its
# own layers kept, because every npn that Magic writes is refused by the
# kit's deck. This leaf places that cell and draws the substrate ring
# contacts, the ring metal and the emitter ties around it.

source [file join [file dirname [file dirname [file normalize [info script]]]] tiler paint.tcl]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc draw_npn {name dummy} {
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
    getcell npn13G2 child 0 0

    # ring contacts on the kit cell's 0.5 um substrate ring
    rect psc -2.98 -2.96 -2.82 3.41
    rect psc 2.82 -2.96 2.98 3.41
    rect psc -2.98 -2.96 2.98 -2.80
    rect psc -2.98 3.25 2.98 3.41

    # ring metal over the whole ring, so that neighbours merge
    rect metal1 -3.15 -3.13 -2.65 3.58
    rect metal1 2.65 -3.13 3.15 3.58
    rect metal1 -3.15 -3.13 3.15 -2.63
    rect metal1 -3.15 3.08 3.15 3.58

    # emitter to the ring on both sides
    rect metal2 -3.05 -0.3 3.05 0.3
    foreach x {-2.9 2.9} {
        rect via1 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1
    }

    if {$dummy} {
        # collector and base to the ring
        rect metal1 -0.13 1.25 0.13 3.08
        rect metal1 -0.13 -2.63 0.13 -1.26
    }

    property device npn13G2
    property dummy $dummy
    save leaf/$name
    puts "drew leaf/$name.mag"
}

draw_npn npn13g2_nx1 0
draw_npn npn13g2_nx1_dummy 1
quit -noprompt
