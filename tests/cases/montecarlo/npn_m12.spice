* npn_m12 stand-in, 12 + 96 units in a 9 x 12 core, 46 dummies around it
.subckt npn_m12 q1 q2 vss
XQ1_1 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_2 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_3 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_4 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_5 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_6 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_7 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_8 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_9 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_10 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_11 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1_12 q1 q1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_1 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_2 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_3 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_4 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_5 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_6 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_7 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_8 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_9 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_10 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_11 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_12 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_13 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_14 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_15 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_16 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_17 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_18 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_19 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_20 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_21 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_22 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_23 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_24 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_25 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_26 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_27 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_28 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_29 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_30 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_31 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_32 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_33 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_34 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_35 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_36 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_37 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_38 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_39 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_40 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_41 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_42 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_43 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_44 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_45 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_46 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_47 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_48 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_49 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_50 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_51 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_52 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_53 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_54 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_55 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_56 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_57 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_58 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_59 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_60 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_61 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_62 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_63 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_64 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_65 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_66 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_67 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_68 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_69 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_70 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_71 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_72 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_73 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_74 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_75 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_76 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_77 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_78 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_79 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_80 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_81 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_82 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_83 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_84 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_85 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_86 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_87 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_88 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_89 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_90 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_91 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_92 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_93 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_94 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_95 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_96 q2 q2 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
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
XD_17 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_18 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_19 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_20 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_21 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_22 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_23 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_24 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_25 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_26 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_27 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_28 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_29 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_30 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_31 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_32 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_33 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_34 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_35 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_36 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_37 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_38 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_39 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_40 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_41 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_42 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_43 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_44 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_45 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XD_46 vss vss vss vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends npn_m12
