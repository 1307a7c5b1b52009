** op-amp a2 as xschem writes it
.subckt a2 ibias inn inp
+ out vdd vss
XMNS_1 ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNS_2 ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB_1 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB_2 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB_3 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB_4 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB_5 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNT_1 vbp vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMPD_1 vbp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPT_1 tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPA[1] fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPA[2] fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPB[1] fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPB[2] fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMNFA[1] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFA[2] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFA[3] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFB[1] fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFB[2] fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFB[3] fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNCA[1] da ibias fa vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNCB[1] out ibias fb vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMPLA[1] da da vdd vdd sg13_hv_pmos w=4u l=20u ng=2 m=1
XMPLB[1] out da vdd vdd sg13_hv_pmos w=4u l=20u ng=2 m=1
.ends
