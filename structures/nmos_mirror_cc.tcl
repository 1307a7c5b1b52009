dict create device sg13_hv_nmos unit {w 4 l 20} \
    groups {A 4 B 8} pattern common_centroid rows 2 dummies 1 \
    nets {A {d bias g bias s vss} B {d out g bias s vss}} ring vss
