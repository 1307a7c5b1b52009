# Guard ring builder

# Outer edge of the ring, whose inner edge stands clear of all drawn so far
proc ring_bounds {} {
    global layout
    select top cell
    lassign [box values] x1 y1 x2 y2
    set margin [expr {$layout(ring_clearance) + $layout(ring_width)}]
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Paint one closed loop of width 2 * half centred on the ring line
proc ring_loop {layer bounds half} {
    global layout
    lassign $bounds x1 y1 x2 y2
    set line [expr {$layout(ring_width) / 2}]
    set xa [expr {$x1 + $line}]
    set ya [expr {$y1 + $line}]
    set xb [expr {$x2 - $line}]
    set yb [expr {$y2 - $line}]
    rect $layer [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$ya + $half}]
    rect $layer [expr {$xa - $half}] [expr {$yb - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
    rect $layer [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xa + $half}] [expr {$yb + $half}]
    rect $layer [expr {$xb - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
}

# n+ well ring for pmos, p+ substrate ring for nmos
proc draw_ring {device bounds} {
    global rule layout
    if {$device eq "sg13_hv_pmos"} {
        lassign $bounds x1 y1 x2 y2
        set well $rule(NW.e1)
        rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    ring_loop $diff $bounds [expr {$layout(ring_width) / 2}]
    ring_loop $contact $bounds [expr {$rule(Cnt.a) / 2}]
    ring_loop metal1 $bounds [expr {$layout(ring_metal_width) / 2}]
}

proc label_ring {net bounds} {
    global layout
    lassign $bounds x1 y1 x2 y2
    set x [expr {$x1 + $layout(ring_width) / 2}]
    set y [expr {($y1 + $y2) / 2.0}]
    set across [expr {$layout(ring_metal_width) / 2}]
    set along [expr {$layout(label_height) / 2}]
    box [um [expr {$x - $across}]] [um [expr {$y - $along}]] [um [expr {$x + $across}]] [um [expr {$y + $along}]]
    label $net FreeSans [um $layout(label_size)] 0 0 0 c metal1
    port make
}
