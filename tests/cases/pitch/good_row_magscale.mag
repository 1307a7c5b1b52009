magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1253 -1357 12500 1567
use hvpmos_w4_l20_dummy  hvpmos_w4_l20_dummy_0
timestamp 0
transform 1 0 0 0 1 0
box -162 -234 8314 560
use hvpmos_w4_l20  hvpmos_w4_l20_1
timestamp 0
transform 1 0 8152 0 1 0
box -162 -234 8314 560
use hvpmos_w4_l20_dummy  hvpmos_w4_l20_dummy_2
timestamp 0
transform 1 0 16304 0 1 0
box -162 -234 8314 560
<< end >>
