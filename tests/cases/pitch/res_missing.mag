magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -300 -300 2500 4300
use rppd_w1_l20_dummy  rppd_w1_l20_dummy_0
timestamp 0
transform 1 0 0 0 1 0
box -100 -86 100 4086
use rppd_w1_l20  rppd_w1_l20_1
timestamp 0
transform 1 0 400 0 1 0
box -100 -86 100 4086
use rppd_w1_l20  rppd_w1_l20_2
timestamp 0
transform 1 0 800 0 1 0
box -100 -86 100 4086
use rppd_w1_l20  rppd_w1_l20_4
timestamp 0
transform 1 0 1600 0 1 0
box -100 -86 100 4086
use rppd_w1_l20_dummy  rppd_w1_l20_dummy_5
timestamp 0
transform 1 0 2000 0 1 0
box -100 -86 100 4086
<< end >>
