# a unit width written 4.0
dict create device sg13_hv_pmos unit {w 4.0 l 20} \
    groups {A 2 B 2} pattern ABBA dummies 1 \
    nets {A {d bias g bias s vdd} B {d out g bias s vdd}} ring vdd
