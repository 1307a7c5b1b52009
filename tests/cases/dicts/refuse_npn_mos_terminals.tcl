# an npn array with MOS terminal names
dict create device npn13G2 unit {nx 1} \
    groups {Q1 1 Q2 8} pattern common_centroid rows 3 dummies 1 \
    nets {Q1 {d q1 g q1 s vss} Q2 {c q2 b q2 e vss}} ring vss
