# group B one unit past the accepted 4
dict create device sg13_hv_nmos unit {w 4 l 20} \
    groups {A 2 B 5} pattern interdigitated dummies 1 \
    nets {A {d bias g bias s vss} B {d out g bias s vss}} ring vss
