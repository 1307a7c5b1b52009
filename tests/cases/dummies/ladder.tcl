dict create device rppd unit {w 1 l 20} \
    groups {A 4 B 4} pattern interdigitated dummies 1 \
    nets {A {a ra1 b ra2} B {a rb1 b rb2}} ring vss
