dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 6 B 6} pattern ABBA dummies 1 \
    nets {A {d bias g bias s vdd} B {d out g bias s vdd}} ring vdd
