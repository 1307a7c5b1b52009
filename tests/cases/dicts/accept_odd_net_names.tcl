# nets named after the structure, a group and the dummies
dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 2 B 2} pattern ABBA dummies 1 \
    nets {A {d pmos_mirror g a s dummy} B {d b g a s dummy}} ring vddx
