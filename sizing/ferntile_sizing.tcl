# Reference sizing, written by sizing/__main__.py (python -m sizing); do not edit
dict create n 8 m 12 unit {w 0.5 l 10.0} \
    r1 11 r2 80 r3 39 rn 29 \
    a {1 2} b {1 2} \
    c {3 4} d {1 4}
