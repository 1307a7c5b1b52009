# a 1:4 ladder in series down to the ring net
dict create device rppd unit {w 1 l 20} \
    groups {A 2 B 8} pattern interdigitated dummies 1 \
    nets {A {a vref b vss} B {a top b vref}} ring vss
