* npn_m1 stand-in with the mismatch of Q1 switched off by mm_ok=0
.subckt npn_m1 q2 vss q1
XQ1_1 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u mm_ok=0
XQ2_1 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_2 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_3 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_4 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_5 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_6 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_7 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_8 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_1 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_2 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_3 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_4 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_5 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_6 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_7 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_8 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_9 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_10 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_11 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_12 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_13 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_14 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_15 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_16 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends npn_m1
