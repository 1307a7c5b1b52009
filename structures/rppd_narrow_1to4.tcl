dict create device rppd unit {w 0.5 l 20} \
    groups {A 4 B 16} pattern interdigitated dummies 1 \
    nets {A {a ra1 b ra2} B {a rb1 b rb2}} ring vss
