* op-amp a2 without its MPA group
.subckt a2 inp inn out ibias vdd vss
XMNS_1 ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2
XMNS_2 ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_1 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_2 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_3 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_4 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_5 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNT_1 vbp vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMPD_1 vbp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPT_1 tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPB_1 fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPB_2 fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMNFA_1 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_2 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_3 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_1 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_2 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_3 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNCA_1 da ibias fa vss sg13_hv_nmos w=4u l=20u ng=2
XMNCB_1 out ibias fb vss sg13_hv_nmos w=4u l=20u ng=2
XMPLA_1 da da vdd vdd sg13_hv_pmos w=4u l=20u ng=2
XMPLB_1 out da vdd vdd sg13_hv_pmos w=4u l=20u ng=2
.ends
