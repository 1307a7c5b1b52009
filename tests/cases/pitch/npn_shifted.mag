magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 6960 2100
use npn13g2_nx1_dummy  npn13g2_nx1_dummy_0
timestamp 0
transform 1 0 0 0 1 0
box -656 -652 656 742
use npn13g2_nx1  npn13g2_nx1_0
timestamp 0
transform 1 0 1160 0 1 0
box -656 -652 656 742
use npn13g2_nx1  npn13g2_nx1_1
timestamp 0
transform 1 0 2322 0 1 0
box -656 -652 656 742
use npn13g2_nx1  npn13g2_nx1_2
timestamp 0
transform 1 0 3480 0 1 0
box -656 -652 656 742
use npn13g2_nx1_dummy  npn13g2_nx1_dummy_1
timestamp 0
transform 1 0 4640 0 1 0
box -656 -652 656 742
<< end >>
