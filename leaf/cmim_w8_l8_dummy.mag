magic
tech ihp-sg13g2
timestamp 1798176927
<< checkpaint >>
rect -1060 -1060 1860 1860
<< metal5 >>
rect -60 -60 860 860
<< mimcap >>
rect 0 780 800 800
rect 0 20 20 780
rect 780 20 800 780
rect 0 0 800 20
<< mimcapcontact >>
rect 20 20 780 780
<< properties >>
string device cap_cmim
string dummy 1
string unit_l 8
string unit_w 8
<< end >>
