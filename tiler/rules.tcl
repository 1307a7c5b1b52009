# Kit rules and drawing sizes, in um

# Kit design rules, named as in the kit's KLayout deck
array set rule {
    Gat.c 0.18
    Cnt.a 0.16
    Cnt.c 0.07
    Cnt.d 0.07
    Cnt.f 0.11
    NW.c1 0.62
    NW.e1 0.62
    M1.c1 0.05
    M2.c 0.005
    M2.c1 0.05
    V1.a 0.19
    TV1.a 0.42
    TV1.c 0.1
    TV2.a 0.9
    TV2.c 0.5
    TM2.a 2.0
    TM2.b 2.0
    MIM.c 0.6
    Rppd.c 0.2
    Rhi.d 0.2
    npn13G2.a 0.9
}

# The kit's npn13G2 cell, as placed at the origin: centre lines and width
# of its substrate ring, the emitter width, and the outer edges of the
# collector and base bars on Metal1
array set kit {
    npn_ring_x 2.9
    npn_ring_bottom -2.88
    npn_ring_top 3.33
    npn_ring_width 0.5
    npn_emitter_width 0.07
    npn_collector_top 1.25
    npn_base_bottom -1.26
}

# Magic draws a via as its cut grown by the metal enclosure, so a Via1
# square is M2.c wider than the cut on every side, and so are Via2 to Via4
set layout(via_side) [expr {$rule(V1.a) + 2 * $rule(M2.c)}]
set layout(top_via1_side) [expr {$rule(TV1.a) + 2 * $rule(TV1.c)}]
set layout(top_via2_side) [expr {$rule(TV2.a) + 2 * $rule(TV2.c)}]

# Metal1 columns over a contact row, and where they stop inside the diffusion
set layout(column_width) [expr {$rule(Cnt.a) + 2 * $rule(M1.c1)}]
set layout(column_inset) [expr {$rule(Cnt.c) - $rule(M1.c1)}]

# Metal2 tracks and Metal3 straps, a via wide plus the endcap enclosure on
# both sides
set layout(track_width) [expr {$layout(via_side) + 2 * $rule(M2.c1)}]
set layout(track_space) 0.3
set layout(track_step) [expr {$layout(track_width) + $layout(track_space)}]

# A Metal3 strap is never shorter than this, for the M3.d minimum area
set layout(strap_length) 0.6

# Labels
set layout(label_height) 0.3
set layout(label_size) 0.2
set layout(plate_label_size) 0.5

# Guard ring: its width, and its inner edge's clearance to the structure
set layout(ring_width) 0.5
set layout(ring_metal_width) 0.36
set layout(ring_clearance) 0.6

# MOS unit: contact centre to gate edge, and the gap from the diffusion to
# the poly bar below it and to the dummy's strap above it
set layout(gate_offset) [expr {$rule(Cnt.a) / 2 + $rule(Cnt.f)}]
set layout(bar_gap) 0.25
set layout(bar_height) [expr {$rule(Cnt.a) + 2 * $rule(Cnt.d)}]

# The gate contact starts this far in from the cell edge, so that the gate
# metal stays more than M1.b from the source columns
set layout(gate_contact_start) 0.38

# Top of the gate bar's Metal1, below the diffusion
set layout(gate_metal_top) [expr {$rule(M1.c1) - $layout(bar_gap) - $rule(Cnt.d)}]

# MOS rows: first drain track above the diffusion, first gate track below
# it, and the straps right of the rows
set layout(drain_track_offset) 0.75
set layout(gate_track_offset) 0.95
set layout(mos_strap_offset) 1.0

# npn array: Metal2 emitter tie, collector and base tracks, straps
set layout(npn_tie_width) 0.6
set layout(npn_column_reach) 1.2
set layout(npn_collector_track) 1.6
set layout(npn_base_track) 1.5
set layout(npn_strap_offset) 0.7

# Resistor strips: gap between strips, tracks above and below, straps
set layout(strip_gap) 1.0
set layout(strip_top_track) 0.8
set layout(strip_bottom_track) 1.1
set layout(ladder_strap_offset) 0.5

# MIM plates: gap between plates, the contact's inset in the plate, and
# TopMetal2 tracks of the minimum width and space
set layout(plate_gap) 1.8
set layout(plate_contact_inset) 0.2
set layout(plate_track_width) $rule(TM2.a)
set layout(plate_track_step) [expr {$rule(TM2.a) + $rule(TM2.b)}]
set layout(plate_track_offset) 1.5

# Capacitor array: tie columns on TopMetal1 left and right of the array,
# and the left edge of the bottom-plate sheet
set layout(cap_tie_left) -4.5
set layout(cap_tie_bottom) -0.5
set layout(cap_tie_top_gap) 1.3
set layout(cap_tie_via_gap) 1.7
set layout(cap_tie_via_step) 1.2
set layout(cap_sheet_left) -4.9

# Capacitor array: dummy top plates bridged across to a tie column
set layout(cap_bridge_bottom) 2.0
set layout(cap_bridge_top) 6.0

# Capacitor array: ring net pads below the sheet, and their via stacks
set layout(cap_pad_width) 0.6
set layout(cap_pad_bottom) -3.2
set layout(cap_pad_top) -1.2
set layout(cap_pad_via_bottom) -2.1
set layout(cap_stack_y) -2.8
set layout(stack_pad_width) 0.4
set layout(stack_pad_height) 0.6

# Magic's extraction gives lambda in centimicrons
set layout(centimicrons_per_um) 100.0

# MOS pitch of a unit of gate length L: two gates, a drain contact between
# them and half a source contact on each edge
proc mos_pitch {length} {
    global rule
    return [expr {2 * $length + 2 * $rule(Cnt.a) + 4 * $rule(Cnt.f)}]
}

# npn pitch: neighbours share one substrate ring
proc npn_pitch_x {} {
    global kit
    return [expr {2 * $kit(npn_ring_x)}]
}

proc npn_pitch_y {} {
    global kit
    return [expr {$kit(npn_ring_top) - $kit(npn_ring_bottom)}]
}

proc strip_pitch {width} {
    global layout
    return [expr {$width + $layout(strip_gap)}]
}

proc cmim_pitch {side} {
    global layout
    return [expr {$side + $layout(plate_gap)}]
}

# SalBlock space from a strip's body to the contacts in its heads
proc strip_contact_space {kind} {
    global rule
    return [dict get [list rppd $rule(Rppd.c) rhigh $rule(Rhi.d)] $kind]
}
