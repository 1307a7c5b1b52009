dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 1 B 1} pattern common_centroid rows 2 dummies 1 \
    nets {A {d bias g bias s vdd} B {d out g bias s vdd}} ring vdd
