# Sizing of the new form from a trial run at N 8, M 16 with 0.5 by 10 um strips
dict create n 8 m 16 unit {w 0.5 l 10} \
    r1 11 r1_shared 10 leg 2 r2 80 r3 41 rn 61 \
    a {1 2} b {2 2} \
    c {3 4} d {2 4}
