* made-up HBT model file: the long device comes first
.subckt npn13G2l c b e bn
.param Nx=1
.model npn13G2l_NX_vbic npn
+ level = 9
+ tnom = 25
+ nf = 1.05
+ nfp = 1.04
+ tnf = 0.0003
.ends npn13G2l

.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ nf = 0.5
+ nfp = 1.04
+ tnf = 0.0001
.ends npn13G2
