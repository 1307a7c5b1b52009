* made-up HBT model file: the long device comes first
.subckt npn13G2l c b e bn
.param Nx=1
.model npn13G2l_NX_vbic npn
+ level = 9
+ vce_max = 2.2
.ends npn13G2l

.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ level = 9
+ vbe_max = 1.6
+ vce_max = 1.7x
.ends npn13G2
