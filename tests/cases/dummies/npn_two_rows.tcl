dict create device npn13G2 unit {nx 1} \
    groups {Q1 1 Q2 5} pattern common_centroid rows 2 dummies 1 \
    nets {Q1 {c q1 b q1 e vss} Q2 {c q2 b q2 e vss}} ring vss
