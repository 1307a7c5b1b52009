# the Q1 base on the Q2 collector, at M = 12
dict create device npn13G2 unit {nx 1} \
    groups {Q1 12 Q2 96} pattern common_centroid rows 9 dummies 1 \
    nets {Q1 {c q1 b q2 e vss} Q2 {c q2 b q2 e vss}} ring vss
