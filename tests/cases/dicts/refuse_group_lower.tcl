# a group name in lower case
dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {a 2 B 2} pattern ABBA dummies 1 \
    nets {a {d bias g bias s vdd} B {d out g bias s vdd}} ring vdd
