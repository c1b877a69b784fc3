v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 2740 0 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} 0 0 0 1 {name=p_vss lab=vss}
C {devices/iopin.sym} 0 40 0 1 {name=p_vdd lab=vdd}
C {devices/ipin.sym} 0 80 0 0 {name=p_c3 lab=c3}
C {devices/ipin.sym} 0 120 0 0 {name=p_c2 lab=c2}
C {devices/ipin.sym} 0 160 0 0 {name=p_c1 lab=c1}
C {devices/ipin.sym} 0 200 0 0 {name=p_c0 lab=c0}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=U0
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 420 -30 420 -60 {lab=gate}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l1 sig_type=std_logic lab=gate}
N 420 30 420 60 {lab=n0}
C {devices/lab_pin.sym} 420 60 0 1 {name=l2 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=S0
l=0.13u
w=19.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.5045p
ad=3.762p
ps=28.39u
pd=22.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 -30 3320 -60 {lab=n0}
C {devices/lab_pin.sym} 3320 -60 0 1 {name=l3 sig_type=std_logic lab=n0}
N 3320 30 3320 60 {lab=vss}
C {devices/lab_pin.sym} 3320 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l5 sig_type=std_logic lab=drive0}
N 3320 0 3410 0 {lab=vss}
C {devices/lab_pin.sym} 3410 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=R0
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3600 -30 3600 -60 {lab=n0}
C {devices/lab_pin.sym} 3600 -60 0 1 {name=l7 sig_type=std_logic lab=n0}
N 3600 30 3600 60 {lab=vdd}
C {devices/lab_pin.sym} 3600 60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 420 240 0 0 {name=U1A
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 420 210 420 180 {lab=gate}
C {devices/lab_pin.sym} 420 180 0 1 {name=l9 sig_type=std_logic lab=gate}
N 420 270 420 300 {lab=n1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l10 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=U1B
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 600 210 600 180 {lab=gate}
C {devices/lab_pin.sym} 600 180 0 1 {name=l11 sig_type=std_logic lab=gate}
N 600 270 600 300 {lab=n1}
C {devices/lab_pin.sym} 600 300 0 1 {name=l12 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 240 0 0 {name=S1
l=0.13u
w=39.6u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.2665p
ad=7.524p
ps=51.23u
pd=45.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 210 3320 180 {lab=n1}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l13 sig_type=std_logic lab=n1}
N 3320 270 3320 300 {lab=vss}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 240 0 0 {name=l15 sig_type=std_logic lab=drive1}
N 3320 240 3410 240 {lab=vss}
C {devices/lab_pin.sym} 3410 240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 240 0 0 {name=R1
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3600 210 3600 180 {lab=n1}
C {devices/lab_pin.sym} 3600 180 0 1 {name=l17 sig_type=std_logic lab=n1}
N 3600 270 3600 300 {lab=vdd}
C {devices/lab_pin.sym} 3600 300 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 420 480 0 0 {name=U2A
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 420 450 420 420 {lab=gate}
C {devices/lab_pin.sym} 420 420 0 1 {name=l19 sig_type=std_logic lab=gate}
N 420 510 420 540 {lab=n2}
C {devices/lab_pin.sym} 420 540 0 1 {name=l20 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=U2B
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 600 450 600 420 {lab=gate}
C {devices/lab_pin.sym} 600 420 0 1 {name=l21 sig_type=std_logic lab=gate}
N 600 510 600 540 {lab=n2}
C {devices/lab_pin.sym} 600 540 0 1 {name=l22 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 780 480 0 0 {name=U2C
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 780 450 780 420 {lab=gate}
C {devices/lab_pin.sym} 780 420 0 1 {name=l23 sig_type=std_logic lab=gate}
N 780 510 780 540 {lab=n2}
C {devices/lab_pin.sym} 780 540 0 1 {name=l24 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=U2D
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 960 450 960 420 {lab=gate}
C {devices/lab_pin.sym} 960 420 0 1 {name=l25 sig_type=std_logic lab=gate}
N 960 510 960 540 {lab=n2}
C {devices/lab_pin.sym} 960 540 0 1 {name=l26 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 480 0 0 {name=S2
l=0.13u
w=79.2u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
as=15.7905p
ad=15.048p
ps=96.91u
pd=91.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 450 3320 420 {lab=n2}
C {devices/lab_pin.sym} 3320 420 0 1 {name=l27 sig_type=std_logic lab=n2}
N 3320 510 3320 540 {lab=vss}
C {devices/lab_pin.sym} 3320 540 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 480 0 0 {name=l29 sig_type=std_logic lab=drive2}
N 3320 480 3410 480 {lab=vss}
C {devices/lab_pin.sym} 3410 480 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 480 0 0 {name=R2
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3600 450 3600 420 {lab=n2}
C {devices/lab_pin.sym} 3600 420 0 1 {name=l31 sig_type=std_logic lab=n2}
N 3600 510 3600 540 {lab=vdd}
C {devices/lab_pin.sym} 3600 540 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 420 720 0 0 {name=U3A
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 420 690 420 660 {lab=gate}
C {devices/lab_pin.sym} 420 660 0 1 {name=l33 sig_type=std_logic lab=gate}
N 420 750 420 780 {lab=n3}
C {devices/lab_pin.sym} 420 780 0 1 {name=l34 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 600 720 0 0 {name=U3B
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 600 690 600 660 {lab=gate}
C {devices/lab_pin.sym} 600 660 0 1 {name=l35 sig_type=std_logic lab=gate}
N 600 750 600 780 {lab=n3}
C {devices/lab_pin.sym} 600 780 0 1 {name=l36 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 780 720 0 0 {name=U3C
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 780 690 780 660 {lab=gate}
C {devices/lab_pin.sym} 780 660 0 1 {name=l37 sig_type=std_logic lab=gate}
N 780 750 780 780 {lab=n3}
C {devices/lab_pin.sym} 780 780 0 1 {name=l38 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 960 720 0 0 {name=U3D
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 960 690 960 660 {lab=gate}
C {devices/lab_pin.sym} 960 660 0 1 {name=l39 sig_type=std_logic lab=gate}
N 960 750 960 780 {lab=n3}
C {devices/lab_pin.sym} 960 780 0 1 {name=l40 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1140 720 0 0 {name=U3E
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 1140 690 1140 660 {lab=gate}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l41 sig_type=std_logic lab=gate}
N 1140 750 1140 780 {lab=n3}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l42 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1320 720 0 0 {name=U3F
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 1320 690 1320 660 {lab=gate}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l43 sig_type=std_logic lab=gate}
N 1320 750 1320 780 {lab=n3}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l44 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1500 720 0 0 {name=U3G
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 1500 690 1500 660 {lab=gate}
C {devices/lab_pin.sym} 1500 660 0 1 {name=l45 sig_type=std_logic lab=gate}
N 1500 750 1500 780 {lab=n3}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l46 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1680 720 0 0 {name=U3H
model=cap_cmim
w=6.25u
l=6.25u
m=1
spiceprefix=X}
N 1680 690 1680 660 {lab=gate}
C {devices/lab_pin.sym} 1680 660 0 1 {name=l47 sig_type=std_logic lab=gate}
N 1680 750 1680 780 {lab=n3}
C {devices/lab_pin.sym} 1680 780 0 1 {name=l48 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 720 0 0 {name=S3
l=0.13u
w=158.4u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
as=30.8385p
ad=30.096p
ps=188.27u
pd=182.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 690 3320 660 {lab=n3}
C {devices/lab_pin.sym} 3320 660 0 1 {name=l49 sig_type=std_logic lab=n3}
N 3320 750 3320 780 {lab=vss}
C {devices/lab_pin.sym} 3320 780 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 720 0 0 {name=l51 sig_type=std_logic lab=drive3}
N 3320 720 3410 720 {lab=vss}
C {devices/lab_pin.sym} 3410 720 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 720 0 0 {name=R3
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3600 690 3600 660 {lab=n3}
C {devices/lab_pin.sym} 3600 660 0 1 {name=l53 sig_type=std_logic lab=n3}
N 3600 750 3600 780 {lab=vdd}
C {devices/lab_pin.sym} 3600 780 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {Bank unit cap_cmim 6.25 um square, 2^i separate units in bit i, step near
48 fF on minus off with the switch's off capacitance} 400 1100 0 0 0.25 0.25 {}
T {Switch 19.8 um x 2^i, Q about 40
at 2.44 GHz when on} 3240 1100 0 0 0.25 0.25 {}
T {rhigh 0.5 x 60 um (about 200 kohm)
to vdd, biases the off node inside
the rails} 3580 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3900 0 0 0 {name=RS0
w=0.5u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3900 -30 3900 -60 {lab=c0}
C {devices/lab_pin.sym} 3900 -60 0 1 {name=ld0sa sig_type=std_logic lab=c0}
N 3900 30 3900 60 {lab=drive0}
C {devices/lab_pin.sym} 3900 60 0 1 {name=ld0sb sig_type=std_logic lab=drive0}
C {sg13g2_pr/rhigh.sym} 4100 0 0 0 {name=RD0
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4100 -30 4100 -60 {lab=drive0}
C {devices/lab_pin.sym} 4100 -60 0 1 {name=ld0da sig_type=std_logic lab=drive0}
N 4100 30 4100 60 {lab=tap0}
C {devices/lab_pin.sym} 4100 60 0 1 {name=ld0db sig_type=std_logic lab=tap0}
C {sg13g2_pr/rhigh.sym} 4300 0 0 0 {name=RE0
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4300 -30 4300 -60 {lab=tap0}
C {devices/lab_pin.sym} 4300 -60 0 1 {name=ld0ea sig_type=std_logic lab=tap0}
N 4300 30 4300 60 {lab=vss}
C {devices/lab_pin.sym} 4300 60 0 1 {name=ld0eb sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3900 240 0 0 {name=RS1
w=0.5u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3900 210 3900 180 {lab=c1}
C {devices/lab_pin.sym} 3900 180 0 1 {name=ld1sa sig_type=std_logic lab=c1}
N 3900 270 3900 300 {lab=drive1}
C {devices/lab_pin.sym} 3900 300 0 1 {name=ld1sb sig_type=std_logic lab=drive1}
C {sg13g2_pr/rhigh.sym} 4100 240 0 0 {name=RD1
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4100 210 4100 180 {lab=drive1}
C {devices/lab_pin.sym} 4100 180 0 1 {name=ld1da sig_type=std_logic lab=drive1}
N 4100 270 4100 300 {lab=tap1}
C {devices/lab_pin.sym} 4100 300 0 1 {name=ld1db sig_type=std_logic lab=tap1}
C {sg13g2_pr/rhigh.sym} 4300 240 0 0 {name=RE1
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4300 210 4300 180 {lab=tap1}
C {devices/lab_pin.sym} 4300 180 0 1 {name=ld1ea sig_type=std_logic lab=tap1}
N 4300 270 4300 300 {lab=vss}
C {devices/lab_pin.sym} 4300 300 0 1 {name=ld1eb sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3900 480 0 0 {name=RS2
w=0.5u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3900 450 3900 420 {lab=c2}
C {devices/lab_pin.sym} 3900 420 0 1 {name=ld2sa sig_type=std_logic lab=c2}
N 3900 510 3900 540 {lab=drive2}
C {devices/lab_pin.sym} 3900 540 0 1 {name=ld2sb sig_type=std_logic lab=drive2}
C {sg13g2_pr/rhigh.sym} 4100 480 0 0 {name=RD2
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4100 450 4100 420 {lab=drive2}
C {devices/lab_pin.sym} 4100 420 0 1 {name=ld2da sig_type=std_logic lab=drive2}
N 4100 510 4100 540 {lab=tap2}
C {devices/lab_pin.sym} 4100 540 0 1 {name=ld2db sig_type=std_logic lab=tap2}
C {sg13g2_pr/rhigh.sym} 4300 480 0 0 {name=RE2
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4300 450 4300 420 {lab=tap2}
C {devices/lab_pin.sym} 4300 420 0 1 {name=ld2ea sig_type=std_logic lab=tap2}
N 4300 510 4300 540 {lab=vss}
C {devices/lab_pin.sym} 4300 540 0 1 {name=ld2eb sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3900 720 0 0 {name=RS3
w=0.5u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3900 690 3900 660 {lab=c3}
C {devices/lab_pin.sym} 3900 660 0 1 {name=ld3sa sig_type=std_logic lab=c3}
N 3900 750 3900 780 {lab=drive3}
C {devices/lab_pin.sym} 3900 780 0 1 {name=ld3sb sig_type=std_logic lab=drive3}
C {sg13g2_pr/rhigh.sym} 4100 720 0 0 {name=RD3
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4100 690 4100 660 {lab=drive3}
C {devices/lab_pin.sym} 4100 660 0 1 {name=ld3da sig_type=std_logic lab=drive3}
N 4100 750 4100 780 {lab=tap3}
C {devices/lab_pin.sym} 4100 780 0 1 {name=ld3db sig_type=std_logic lab=tap3}
C {sg13g2_pr/rhigh.sym} 4300 720 0 0 {name=RE3
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4300 690 4300 660 {lab=tap3}
C {devices/lab_pin.sym} 4300 660 0 1 {name=ld3ea sig_type=std_logic lab=tap3}
N 4300 750 4300 780 {lab=vss}
C {devices/lab_pin.sym} 4300 780 0 1 {name=ld3eb sig_type=std_logic lab=vss}
T {Input divider, 2 um series rhigh (about 6.2 kohm)
over two 60 um to vss, so that an on switch's
gate sits 25 mV under vddl with its own channel's
carrier on it (Design notes, Bank switch gates
under vddl); under 4 uA while the bit is set} 3880 1100 0 0 0.25 0.25 {}
