# Reference sizing, written by sizing/__main__.py (make sizing); do not edit
dict create n 8 m 16 unit {w 0.5 l 20} \
    r1 6 r1_shared 5 leg 2 r2 20 r3 13 rn 48 \
    a {2 2} b {5 2} \
    c {1 2} d {1 2} \
    npn_unit {nx 1} line_unit {w 4 l 20} pair_unit {w 16 l 4} fold_unit {w 4 l 20} \
    ip_line {mp1 2 mp2 2 a2_bias 1 a 2 c 1} \
    in_line {mp3 2 b 5 d 1} \
    equaliser {diode 2 cascode 2} equaliser_unit {w 4 l 20} \
    a2 {pair 2 fold 3}
