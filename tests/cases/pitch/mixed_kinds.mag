magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1253 -1357 12500 1567
use hvpmos_w4_l20_dummy  hvpmos_w4_l20_dummy_0
timestamp 0
transform 1 0 0 0 1 0
box -81 -117 4157 280
use hvpmos_w4_l20  hvpmos_w4_l20_1
timestamp 0
transform 1 0 4076 0 1 0
box -81 -117 4157 280
use hvpmos_w4_l20_dummy  hvpmos_w4_l20_dummy_2
timestamp 0
transform 1 0 8152 0 1 0
box -81 -117 4157 280
use npn13g2_nx1  npn13g2_nx1_0
timestamp 0
transform 1 0 0 0 1 1000
box -656 -652 656 742
<< end >>
