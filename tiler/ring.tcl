# Guard ring builder

# Outer edge of the ring, whose inner edge stands 0.6 um clear of all drawn so far
proc ring_bounds {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    set margin 1.1
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Paint one closed loop of width 2 * half centred on the ring line
proc ring_loop {layer bounds half} {
    lassign $bounds x1 y1 x2 y2
    set xa [expr {$x1 + 0.25}]
    set ya [expr {$y1 + 0.25}]
    set xb [expr {$x2 - 0.25}]
    set yb [expr {$y2 - 0.25}]
    rect $layer [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$ya + $half}]
    rect $layer [expr {$xa - $half}] [expr {$yb - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
    rect $layer [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xa + $half}] [expr {$yb + $half}]
    rect $layer [expr {$xb - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
}

# n+ well ring for pmos, p+ substrate ring for nmos
proc draw_ring {device bounds} {
    if {$device eq "sg13_hv_pmos"} {
        lassign $bounds x1 y1 x2 y2
        rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    ring_loop $diff $bounds 0.25
    ring_loop $contact $bounds 0.08
    ring_loop metal1 $bounds 0.18
}

proc label_ring {net bounds} {
    lassign $bounds x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    box [um [expr {$x1 + 0.07}]] [um [expr {$y - 0.15}]] [um [expr {$x1 + 0.43}]] [um [expr {$y + 0.15}]]
    label $net FreeSans 0.2um 0 0 0 c metal1
    port make
}
