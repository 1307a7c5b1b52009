# two resistor groups between the same two nets
dict create device rppd unit {w 1 l 20} \
    groups {A 4 B 4} pattern interdigitated dummies 1 \
    nets {A {a ra1 b ra2} B {a ra2 b ra1}} ring vss
