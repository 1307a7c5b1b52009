# a group with its gate on the source net, two rows
dict create device sg13_hv_nmos unit {w 4 l 20} \
    groups {A 4 B 8} pattern common_centroid rows 2 dummies 1 \
    nets {A {d vdd g tail s tail} B {d out g bias s tail}} ring vss
