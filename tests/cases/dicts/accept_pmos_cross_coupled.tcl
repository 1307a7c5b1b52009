# two rows cross-coupled, each drain on the other gate
dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 4 B 4} pattern common_centroid rows 2 dummies 1 \
    nets {A {d x g y s vdd} B {d y g x s vdd}} ring vdd
