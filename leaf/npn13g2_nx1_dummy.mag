magic
tech ihp-sg13g2
timestamp 1798175847
<< checkpaint >>
rect -1328 -1326 1328 1371
<< psubdiffcont >>
rect -298 325 298 341
rect -298 -280 -282 325
rect 282 -280 298 325
rect -298 -296 298 -280
<< metal1 >>
rect -315 341 315 358
rect -315 10 -298 341
rect -282 308 282 325
rect -282 10 -265 308
rect -13 125 13 308
rect -315 -10 -300 10
rect -280 -10 -265 10
rect -315 -296 -298 -10
rect -282 -263 -265 -10
rect 265 10 282 308
rect 298 10 315 341
rect 265 -10 280 10
rect 300 -10 315 10
rect -13 -263 13 -126
rect 265 -263 282 -10
rect -282 -280 282 -263
rect 298 -296 315 -10
rect -315 -313 315 -296
<< via1 >>
rect -300 -10 -298 10
rect -298 -10 -282 10
rect -282 -10 -280 10
rect 280 -10 282 10
rect 282 -10 298 10
rect 298 -10 300 10
<< metal2 >>
rect -305 10 305 30
rect -305 -10 -300 10
rect -280 -10 280 10
rect 300 -10 305 10
rect -305 -30 305 -10
use npn13G2  npn13G2_0
timestamp 1592079479
transform 1 0 0 0 1 0
box -328 -326 328 371
<< properties >>
string device npn13G2
string dummy 1
<< end >>
