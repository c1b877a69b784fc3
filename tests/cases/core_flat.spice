* intank_core as a flat extraction names it: nets of the leaves joined with _, devices renumbered
.subckt intank_core vdd vss vddl vref bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 gate gb source tail drain out source_tank
X0 drain gate source vss sg13_lv_nmos w=250u l=0.13u ng=100 pre_layout=0
X1 drain gate source vss sg13_lv_nmos w=250u l=0.13u ng=100 pre_layout=0
X2 gate xosc_enb gb vss sg13_lv_nmos w=40u l=0.13u ng=8 pre_layout=0
X3 gate en gb gb
+ sg13_lv_pmos w=80u l=0.13u ng=16 pre_layout=0
X4 xosc_enb en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 pre_layout=0
X5 xosc_enb en vss vss sg13_lv_nmos w = 1u l = 0.13u ng = 1 pre_layout=0
X6 xcoarse_n0 coarse0 vss vss sg13_lv_nmos w=28u l=0.13u ng=8 pre_layout=0
C0 gate xcoarse_n0 75f
.ends intank_core
