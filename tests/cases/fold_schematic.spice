* fold_cell's schematic, for the fold's naming from the schematic
.subckt pair d g s r b
XM1 d g s b sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XMR r r s b sg13_lv_nmos w=5u l=0.13u ng=2 m=1
.ends

.subckt fold_cell vss nd ng ns rep b0 ctop rpa rpb
xa nd ng ns rep vss pair
XS n0 b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XW nd ng ns vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XC ctop n0 cap_cmim w=7.52u l=7.52u m=1
XR rpa rpb vss rppd w=1u l=10u m=1
.ends
