v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 3100 0 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} 0 0 0 1 {name=p_vss lab=vss}
C {devices/iopin.sym} 0 40 0 1 {name=p_vdd lab=vdd}
C {devices/ipin.sym} 0 80 0 0 {name=p_f4 lab=f4}
C {devices/ipin.sym} 0 120 0 0 {name=p_f3 lab=f3}
C {devices/ipin.sym} 0 160 0 0 {name=p_f2 lab=f2}
C {devices/ipin.sym} 0 200 0 0 {name=p_f1 lab=f1}
C {devices/ipin.sym} 0 240 0 0 {name=p_f0 lab=f0}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=U0
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 420 -30 420 -60 {lab=gate}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l1 sig_type=std_logic lab=gate}
N 420 30 420 60 {lab=n0}
C {devices/lab_pin.sym} 420 60 0 1 {name=l2 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=S0
l=0.13u
w=2.68u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.9112p
ad=0.5092p
ps=6.72u
pd=3.44u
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
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 420 210 420 180 {lab=gate}
C {devices/lab_pin.sym} 420 180 0 1 {name=l9 sig_type=std_logic lab=gate}
N 420 270 420 300 {lab=n1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l10 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=U1B
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 600 210 600 180 {lab=gate}
C {devices/lab_pin.sym} 600 180 0 1 {name=l11 sig_type=std_logic lab=gate}
N 600 270 600 300 {lab=n1}
C {devices/lab_pin.sym} 600 300 0 1 {name=l12 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 240 0 0 {name=S1
l=0.13u
w=5.36u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.4204p
ad=1.0184p
ps=10.16u
pd=6.88u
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
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 420 450 420 420 {lab=gate}
C {devices/lab_pin.sym} 420 420 0 1 {name=l19 sig_type=std_logic lab=gate}
N 420 510 420 540 {lab=n2}
C {devices/lab_pin.sym} 420 540 0 1 {name=l20 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=U2B
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 600 450 600 420 {lab=gate}
C {devices/lab_pin.sym} 600 420 0 1 {name=l21 sig_type=std_logic lab=gate}
N 600 510 600 540 {lab=n2}
C {devices/lab_pin.sym} 600 540 0 1 {name=l22 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 780 480 0 0 {name=U2C
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 780 450 780 420 {lab=gate}
C {devices/lab_pin.sym} 780 420 0 1 {name=l23 sig_type=std_logic lab=gate}
N 780 510 780 540 {lab=n2}
C {devices/lab_pin.sym} 780 540 0 1 {name=l24 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=U2D
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 960 450 960 420 {lab=gate}
C {devices/lab_pin.sym} 960 420 0 1 {name=l25 sig_type=std_logic lab=gate}
N 960 510 960 540 {lab=n2}
C {devices/lab_pin.sym} 960 540 0 1 {name=l26 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 480 0 0 {name=S2
l=0.13u
w=10.72u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.4388p
ad=2.0368p
ps=17.04u
pd=13.76u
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
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 420 690 420 660 {lab=gate}
C {devices/lab_pin.sym} 420 660 0 1 {name=l33 sig_type=std_logic lab=gate}
N 420 750 420 780 {lab=n3}
C {devices/lab_pin.sym} 420 780 0 1 {name=l34 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 600 720 0 0 {name=U3B
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 600 690 600 660 {lab=gate}
C {devices/lab_pin.sym} 600 660 0 1 {name=l35 sig_type=std_logic lab=gate}
N 600 750 600 780 {lab=n3}
C {devices/lab_pin.sym} 600 780 0 1 {name=l36 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 780 720 0 0 {name=U3C
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 780 690 780 660 {lab=gate}
C {devices/lab_pin.sym} 780 660 0 1 {name=l37 sig_type=std_logic lab=gate}
N 780 750 780 780 {lab=n3}
C {devices/lab_pin.sym} 780 780 0 1 {name=l38 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 960 720 0 0 {name=U3D
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 960 690 960 660 {lab=gate}
C {devices/lab_pin.sym} 960 660 0 1 {name=l39 sig_type=std_logic lab=gate}
N 960 750 960 780 {lab=n3}
C {devices/lab_pin.sym} 960 780 0 1 {name=l40 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1140 720 0 0 {name=U3E
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1140 690 1140 660 {lab=gate}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l41 sig_type=std_logic lab=gate}
N 1140 750 1140 780 {lab=n3}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l42 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1320 720 0 0 {name=U3F
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1320 690 1320 660 {lab=gate}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l43 sig_type=std_logic lab=gate}
N 1320 750 1320 780 {lab=n3}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l44 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1500 720 0 0 {name=U3G
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1500 690 1500 660 {lab=gate}
C {devices/lab_pin.sym} 1500 660 0 1 {name=l45 sig_type=std_logic lab=gate}
N 1500 750 1500 780 {lab=n3}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l46 sig_type=std_logic lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1680 720 0 0 {name=U3H
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1680 690 1680 660 {lab=gate}
C {devices/lab_pin.sym} 1680 660 0 1 {name=l47 sig_type=std_logic lab=gate}
N 1680 750 1680 780 {lab=n3}
C {devices/lab_pin.sym} 1680 780 0 1 {name=l48 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 720 0 0 {name=S3
l=0.13u
w=21.44u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.4756p
ad=4.0736p
ps=30.8u
pd=27.52u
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
C {sg13g2_pr/cap_cmim.sym} 420 960 0 0 {name=U4A
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 420 930 420 900 {lab=gate}
C {devices/lab_pin.sym} 420 900 0 1 {name=l55 sig_type=std_logic lab=gate}
N 420 990 420 1020 {lab=n4}
C {devices/lab_pin.sym} 420 1020 0 1 {name=l56 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 600 960 0 0 {name=U4B
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 600 930 600 900 {lab=gate}
C {devices/lab_pin.sym} 600 900 0 1 {name=l57 sig_type=std_logic lab=gate}
N 600 990 600 1020 {lab=n4}
C {devices/lab_pin.sym} 600 1020 0 1 {name=l58 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 780 960 0 0 {name=U4C
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 780 930 780 900 {lab=gate}
C {devices/lab_pin.sym} 780 900 0 1 {name=l59 sig_type=std_logic lab=gate}
N 780 990 780 1020 {lab=n4}
C {devices/lab_pin.sym} 780 1020 0 1 {name=l60 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 960 960 0 0 {name=U4D
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 960 930 960 900 {lab=gate}
C {devices/lab_pin.sym} 960 900 0 1 {name=l61 sig_type=std_logic lab=gate}
N 960 990 960 1020 {lab=n4}
C {devices/lab_pin.sym} 960 1020 0 1 {name=l62 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 1140 960 0 0 {name=U4E
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1140 930 1140 900 {lab=gate}
C {devices/lab_pin.sym} 1140 900 0 1 {name=l63 sig_type=std_logic lab=gate}
N 1140 990 1140 1020 {lab=n4}
C {devices/lab_pin.sym} 1140 1020 0 1 {name=l64 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 1320 960 0 0 {name=U4F
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1320 930 1320 900 {lab=gate}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l65 sig_type=std_logic lab=gate}
N 1320 990 1320 1020 {lab=n4}
C {devices/lab_pin.sym} 1320 1020 0 1 {name=l66 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 1500 960 0 0 {name=U4G
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1500 930 1500 900 {lab=gate}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l67 sig_type=std_logic lab=gate}
N 1500 990 1500 1020 {lab=n4}
C {devices/lab_pin.sym} 1500 1020 0 1 {name=l68 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 1680 960 0 0 {name=U4H
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1680 930 1680 900 {lab=gate}
C {devices/lab_pin.sym} 1680 900 0 1 {name=l69 sig_type=std_logic lab=gate}
N 1680 990 1680 1020 {lab=n4}
C {devices/lab_pin.sym} 1680 1020 0 1 {name=l70 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 1860 960 0 0 {name=U4I
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 1860 930 1860 900 {lab=gate}
C {devices/lab_pin.sym} 1860 900 0 1 {name=l71 sig_type=std_logic lab=gate}
N 1860 990 1860 1020 {lab=n4}
C {devices/lab_pin.sym} 1860 1020 0 1 {name=l72 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 2040 960 0 0 {name=U4J
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 2040 930 2040 900 {lab=gate}
C {devices/lab_pin.sym} 2040 900 0 1 {name=l73 sig_type=std_logic lab=gate}
N 2040 990 2040 1020 {lab=n4}
C {devices/lab_pin.sym} 2040 1020 0 1 {name=l74 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 2220 960 0 0 {name=U4K
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 2220 930 2220 900 {lab=gate}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l75 sig_type=std_logic lab=gate}
N 2220 990 2220 1020 {lab=n4}
C {devices/lab_pin.sym} 2220 1020 0 1 {name=l76 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 2400 960 0 0 {name=U4L
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 2400 930 2400 900 {lab=gate}
C {devices/lab_pin.sym} 2400 900 0 1 {name=l77 sig_type=std_logic lab=gate}
N 2400 990 2400 1020 {lab=n4}
C {devices/lab_pin.sym} 2400 1020 0 1 {name=l78 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 2580 960 0 0 {name=U4M
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 2580 930 2580 900 {lab=gate}
C {devices/lab_pin.sym} 2580 900 0 1 {name=l79 sig_type=std_logic lab=gate}
N 2580 990 2580 1020 {lab=n4}
C {devices/lab_pin.sym} 2580 1020 0 1 {name=l80 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 2760 960 0 0 {name=U4N
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 2760 930 2760 900 {lab=gate}
C {devices/lab_pin.sym} 2760 900 0 1 {name=l81 sig_type=std_logic lab=gate}
N 2760 990 2760 1020 {lab=n4}
C {devices/lab_pin.sym} 2760 1020 0 1 {name=l82 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 2940 960 0 0 {name=U4O
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 2940 930 2940 900 {lab=gate}
C {devices/lab_pin.sym} 2940 900 0 1 {name=l83 sig_type=std_logic lab=gate}
N 2940 990 2940 1020 {lab=n4}
C {devices/lab_pin.sym} 2940 1020 0 1 {name=l84 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 3120 960 0 0 {name=U4P
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X}
N 3120 930 3120 900 {lab=gate}
C {devices/lab_pin.sym} 3120 900 0 1 {name=l85 sig_type=std_logic lab=gate}
N 3120 990 3120 1020 {lab=n4}
C {devices/lab_pin.sym} 3120 1020 0 1 {name=l86 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 960 0 0 {name=S4
l=0.13u
w=42.88u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.5492p
ad=8.1472p
ps=58.32u
pd=55.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 930 3320 900 {lab=n4}
C {devices/lab_pin.sym} 3320 900 0 1 {name=l87 sig_type=std_logic lab=n4}
N 3320 990 3320 1020 {lab=vss}
C {devices/lab_pin.sym} 3320 1020 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 960 0 0 {name=l89 sig_type=std_logic lab=drive4}
N 3320 960 3410 960 {lab=vss}
C {devices/lab_pin.sym} 3410 960 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 960 0 0 {name=R4
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3600 930 3600 900 {lab=n4}
C {devices/lab_pin.sym} 3600 900 0 1 {name=l91 sig_type=std_logic lab=n4}
N 3600 990 3600 1020 {lab=vdd}
C {devices/lab_pin.sym} 3600 1020 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {Fine unit cap_cmim 2.2 um square, 2^i separate units in bit i, span
about two coarse steps} 400 1400 0 0 0.25 0.25 {}
T {Switch 2.68 um x 2^i in 1.34 um fingers, the
coarse bank's width per fF. At a quarter of that
the fine bank fully on took 0.5 mS from the gate's
negative conductance at slow_cold, and start-up
at the high fine codes had not settled 148 ns
after en} 3240 1400 0 0 0.25 0.25 {}
T {rhigh off-node bias to vdd
as in the coarse bank} 3580 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3900 0 0 0 {name=RS0
w=0.5u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3900 -30 3900 -60 {lab=f0}
C {devices/lab_pin.sym} 3900 -60 0 1 {name=ld0sa sig_type=std_logic lab=f0}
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
N 3900 210 3900 180 {lab=f1}
C {devices/lab_pin.sym} 3900 180 0 1 {name=ld1sa sig_type=std_logic lab=f1}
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
N 3900 450 3900 420 {lab=f2}
C {devices/lab_pin.sym} 3900 420 0 1 {name=ld2sa sig_type=std_logic lab=f2}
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
N 3900 690 3900 660 {lab=f3}
C {devices/lab_pin.sym} 3900 660 0 1 {name=ld3sa sig_type=std_logic lab=f3}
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
C {sg13g2_pr/rhigh.sym} 3900 960 0 0 {name=RS4
w=0.5u
l=2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3900 930 3900 900 {lab=f4}
C {devices/lab_pin.sym} 3900 900 0 1 {name=ld4sa sig_type=std_logic lab=f4}
N 3900 990 3900 1020 {lab=drive4}
C {devices/lab_pin.sym} 3900 1020 0 1 {name=ld4sb sig_type=std_logic lab=drive4}
C {sg13g2_pr/rhigh.sym} 4100 960 0 0 {name=RD4
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4100 930 4100 900 {lab=drive4}
C {devices/lab_pin.sym} 4100 900 0 1 {name=ld4da sig_type=std_logic lab=drive4}
N 4100 990 4100 1020 {lab=tap4}
C {devices/lab_pin.sym} 4100 1020 0 1 {name=ld4db sig_type=std_logic lab=tap4}
C {sg13g2_pr/rhigh.sym} 4300 960 0 0 {name=RE4
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4300 930 4300 900 {lab=tap4}
C {devices/lab_pin.sym} 4300 900 0 1 {name=ld4ea sig_type=std_logic lab=tap4}
N 4300 990 4300 1020 {lab=vss}
C {devices/lab_pin.sym} 4300 1020 0 1 {name=ld4eb sig_type=std_logic lab=vss}
T {Input divider, 2 um series rhigh (about 6.2 kohm)
over two 60 um to vss, so that an on switch's
gate sits 25 mV under vddl with its own channel's
carrier on it (Design notes, Bank switch gates
under vddl); under 4 uA while the bit is set} 3880 1400 0 0 0.25 0.25 {}
