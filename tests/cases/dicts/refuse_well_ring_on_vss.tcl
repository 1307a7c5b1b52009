# a pmos well ring on the substrate net
dict create device sg13_hv_pmos unit {w 16 l 4} \
    groups {A 2 B 2} pattern ABBA dummies 1 \
    nets {A {d outn g inp s tail} B {d outp g inn s tail}} ring vss
