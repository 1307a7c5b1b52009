# rhigh groups that start and end on the ring net
dict create device rhigh unit {w 1 l 10} \
    groups {A 4 B 4} pattern interdigitated dummies 1 \
    nets {A {a vss b x} B {a y b vss}} ring vss
