# an nmos substrate ring on a net other than vss
dict create device sg13_hv_nmos unit {w 4 l 20} \
    groups {A 2 B 4} pattern interdigitated dummies 1 \
    nets {A {d bias g bias s gnd} B {d out g bias s gnd}} ring gnd
