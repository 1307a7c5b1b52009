* A1's reference netlist from commit 8776ae9, kept for the whole-core comparison of studies/core_montecarlo.py
.subckt a1 inp inn out ibias vdd vss
XMNS_1 ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_1 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_2 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_3 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNB_4 vbn vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNT_1 vbp vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNT_2 vbp vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMPD_1 vbp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPT_1 tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPT_2 tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPT_3 tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPT_4 tail vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPA_1 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPA_2 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPA_3 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPA_4 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPB_1 fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPB_2 fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPB_3 fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMPB_4 fb inn tail vdd sg13_hv_pmos w=16u l=4u ng=2
XMNFA_1 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_2 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_3 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_4 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_5 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_6 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_7 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFA_8 fa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_1 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_2 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_3 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_4 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_5 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_6 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_7 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNFB_8 fb vbn vss vss sg13_hv_nmos w=4u l=20u ng=2
XMNCA_1 da ibias fa vss sg13_hv_nmos w=4u l=20u ng=2
XMNCB_1 out ibias fb vss sg13_hv_nmos w=4u l=20u ng=2
XMPLA_1 da da vdd vdd sg13_hv_pmos w=4u l=20u ng=2
XMPLB_1 out da vdd vdd sg13_hv_pmos w=4u l=20u ng=2
.ends
