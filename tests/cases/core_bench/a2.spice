** A2 as netlisted from xschem/a2.sch, for the corner bench tests
.subckt a2 inp inn out ibias vdd vss
*.PININFO inp:I inn:I out:O ibias:I vdd:B vss:B
XMNS[2] ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNS[1] ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB[5] vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB[4] vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB[3] vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB[2] vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNB[1] vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNT vbp vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMPD vbp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPT tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPA[2] fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPA[1] fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPB[2] fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMPB[1] fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMNFA[3] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFA[2] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFA[1] fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNCA da ibias fa vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFB[3] fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFB[2] fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNFB[1] fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMNCB out ibias fb vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMPLA da da vdd vdd sg13_hv_pmos w=4u l=20u ng=2 m=1
XMPLB out da vdd vdd sg13_hv_pmos w=4u l=20u ng=2 m=1
.ends
