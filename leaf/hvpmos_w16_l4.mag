magic
tech ihp-sg13g2
timestamp 1798173395
<< checkpaint >>
rect -1081 -1117 1957 1880
<< nwell >>
rect -81 -117 957 880
<< hvpmos >>
rect 19 0 419 800
rect 457 0 857 800
<< hvpdiff >>
rect -19 793 19 800
rect -19 7 -8 793
rect 8 7 19 793
rect -19 0 19 7
rect 419 793 457 800
rect 419 7 430 793
rect 446 7 457 793
rect 419 0 457 7
rect 857 793 895 800
rect 857 7 868 793
rect 884 7 895 793
rect 857 0 895 7
<< hvpdiffc >>
rect -8 7 8 793
rect 430 7 446 793
rect 868 7 884 793
<< poly >>
rect 19 800 419 818
rect 457 800 857 818
rect 19 -25 419 0
rect 457 -25 857 0
rect 19 -32 857 -25
rect 19 -48 38 -32
rect 838 -48 857 -32
rect 19 -55 857 -48
<< polycont >>
rect 38 -48 838 -32
<< metal1 >>
rect -13 793 13 798
rect -13 7 -8 793
rect 8 7 13 793
rect -13 2 13 7
rect 425 793 451 798
rect 425 7 430 793
rect 446 7 451 793
rect 425 2 451 7
rect 863 793 889 798
rect 863 7 868 793
rect 884 7 889 793
rect 863 2 889 7
rect 33 -32 843 -27
rect 33 -48 38 -32
rect 838 -48 843 -32
rect 33 -53 843 -48
<< properties >>
string device sg13_hv_pmos
string dummy 0
string unit_l 4
string unit_w 16
<< end >>
