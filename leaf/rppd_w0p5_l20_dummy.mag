magic
tech ihp-sg13g2
timestamp 1798191093
<< checkpaint >>
rect -1025 -1043 1025 3043
<< poly >>
rect -25 2036 25 2043
rect -25 2020 -18 2036
rect 18 2020 25 2036
rect -25 2000 25 2020
rect -25 -20 25 0
rect -25 -36 -18 -20
rect 18 -36 25 -20
rect -25 -43 25 -36
<< polycont >>
rect -18 2020 18 2036
rect -18 -36 18 -20
<< ppolyres >>
rect -25 0 25 2000
<< metal1 >>
rect -23 2036 23 2043
rect -23 2020 -18 2036
rect 18 2020 23 2036
rect -23 2013 23 2020
rect -13 -13 13 2013
rect -23 -20 23 -13
rect -23 -36 -18 -20
rect 18 -36 23 -20
rect -23 -43 23 -36
<< properties >>
string device rppd
string dummy 1
string unit_l 20
string unit_w 0.5
<< end >>
