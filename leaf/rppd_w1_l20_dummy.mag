magic
tech ihp-sg13g2
timestamp 1798176927
<< checkpaint >>
rect -1050 -1043 1050 3043
<< poly >>
rect -50 2036 50 2043
rect -50 2020 -43 2036
rect 43 2020 50 2036
rect -50 2000 50 2020
rect -50 -20 50 0
rect -50 -36 -43 -20
rect 43 -36 50 -20
rect -50 -43 50 -36
<< polycont >>
rect -43 2020 43 2036
rect -43 -36 43 -20
<< ppolyres >>
rect -50 0 50 2000
<< metal1 >>
rect -48 2036 48 2043
rect -48 2020 -43 2036
rect 43 2020 48 2036
rect -48 2013 48 2020
rect -13 -13 13 2013
rect -48 -20 48 -13
rect -48 -36 -43 -20
rect 43 -36 48 -20
rect -48 -43 48 -36
<< properties >>
string device rppd
string dummy 1
string unit_l 20
string unit_w 1
<< end >>
