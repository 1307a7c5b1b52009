# both resistor groups end on the ring net
dict create device rppd unit {w 1 l 20} \
    groups {A 4 B 4} pattern interdigitated dummies 1 \
    nets {A {a ra1 b vss} B {a rb1 b vss}} ring vss
