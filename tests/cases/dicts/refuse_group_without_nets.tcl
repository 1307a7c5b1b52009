# group B has no nets
dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 2 B 2} pattern ABBA dummies 1 \
    nets {A {d bias g bias s vdd}} ring vdd
