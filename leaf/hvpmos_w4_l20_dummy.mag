magic
tech ihp-sg13g2
timestamp 1798173395
<< checkpaint >>
rect -1081 -1117 5157 1280
<< nwell >>
rect -81 -117 4157 280
<< hvpmos >>
rect 19 0 2019 200
rect 2057 0 4057 200
<< hvpdiff >>
rect -19 193 19 200
rect -19 7 -8 193
rect 8 7 19 193
rect -19 0 19 7
rect 2019 193 2057 200
rect 2019 7 2030 193
rect 2046 7 2057 193
rect 2019 0 2057 7
rect 4057 193 4095 200
rect 4057 7 4068 193
rect 4084 7 4095 193
rect 4057 0 4095 7
<< hvpdiffc >>
rect -8 7 8 193
rect 2030 7 2046 193
rect 4068 7 4084 193
<< poly >>
rect 19 200 2019 218
rect 2057 200 4057 218
rect 19 -25 2019 0
rect 2057 -25 4057 0
rect 19 -32 4057 -25
rect 19 -48 38 -32
rect 4038 -48 4057 -32
rect 19 -55 4057 -48
<< polycont >>
rect 38 -48 4038 -32
<< metal1 >>
rect -13 225 4089 251
rect -13 193 13 225
rect -13 7 -8 193
rect 8 7 13 193
rect -13 -27 13 7
rect 2025 193 2051 225
rect 2025 7 2030 193
rect 2046 7 2051 193
rect 2025 2 2051 7
rect 4063 193 4089 225
rect 4063 7 4068 193
rect 4084 7 4089 193
rect 4063 -27 4089 7
rect -13 -32 4089 -27
rect -13 -48 38 -32
rect 4038 -48 4089 -32
rect -13 -53 4089 -48
<< properties >>
string device sg13_hv_pmos
string dummy 1
string unit_l 20
string unit_w 4
<< end >>
