magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1200 -400 8800 4000
use cmim_w8_l8  cmim_w8_l8_0
timestamp 0
transform 1 0 0 0 1 0
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_1
timestamp 0
transform 1 0 1960 0 1 0
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_2
timestamp 0
transform 1 0 3920 0 1 0
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_3
timestamp 0
transform 1 0 5880 0 1 0
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_4
timestamp 0
transform 1 0 0 0 1 1962
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_5
timestamp 0
transform 1 0 1960 0 1 1962
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_6
timestamp 0
transform 1 0 3920 0 1 1962
box -120 -120 1720 1720
use cmim_w8_l8  cmim_w8_l8_7
timestamp 0
transform 1 0 5880 0 1 1962
box -120 -120 1720 1720
<< end >>
