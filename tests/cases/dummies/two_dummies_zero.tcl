dict create device sg13_hv_nmos unit {w 4 l 20} \
    groups {A 2 B 4} pattern interdigitated dummies 0 \
    nets {A {d bias g bias s vss} B {d out g bias s vss}} ring vss
