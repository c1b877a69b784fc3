* fold_cell, extracted by Magic
.subckt fold_cell vss nd ng ns rep b0 ctop rpa rpb
X0 ns ng nd vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X1 nd ng ns vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X2 nd ng ns vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
+ pre_layout=0
X3 ns ng nd vss sg13_lv_nmos ad=0.5p pd=3u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X4 rep rep ns vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X5 ns rep rep vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=32.6p ps=0.2608m w=2.5u l=0.13u pre_layout=0
X7 ctop n0 cap_cmim l=7.52u w=7.52u
X8 vss b0 n0 vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 rpa rpb vss rppd l=10u w=1u
X10 nd ng ns vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.25u l=0.13u pre_layout=0
X11 n0 b0 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 nd ng 1.5e-16
Cw1 n0 vss 2.1e-15
Rfloat0 net_79_5_n5 0 1e15
.ends fold_cell
