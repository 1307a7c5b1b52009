magic
tech ihp-sg13g2
timestamp 1798176927
<< checkpaint >>
rect -1050 -1043 1050 2043
<< poly >>
rect -50 1036 50 1043
rect -50 1020 -43 1036
rect 43 1020 50 1036
rect -50 1000 50 1020
rect -50 -20 50 0
rect -50 -36 -43 -20
rect 43 -36 50 -20
rect -50 -43 50 -36
<< polycont >>
rect -43 1020 43 1036
rect -43 -36 43 -20
<< xpolyres >>
rect -50 0 50 1000
<< metal1 >>
rect -48 1036 48 1043
rect -48 1020 -43 1036
rect 43 1020 48 1036
rect -48 1013 48 1020
rect -48 -20 48 -13
rect -48 -36 -43 -20
rect 43 -36 48 -20
rect -48 -43 48 -36
<< properties >>
string device rhigh
string dummy 0
string unit_l 10
string unit_w 1
<< end >>
