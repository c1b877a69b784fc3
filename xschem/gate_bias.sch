v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p_vref lab=vref}
C {devices/iopin.sym} 0 40 0 1 {name=p_vddl lab=vddl}
C {devices/iopin.sym} 0 80 0 1 {name=p_vss lab=vss}
C {devices/ipin.sym} 0 120 0 0 {name=p_bias_en lab=bias_en}
C {devices/ipin.sym} 0 160 0 0 {name=p_range lab=range}
C {devices/opin.sym} 2200 0 0 0 {name=p_gb lab=gb}
C {devices/opin.sym} 2200 40 0 0 {name=p_nbias lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 -30 480 -60 {lab=vddl}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l1 sig_type=std_logic lab=vddl}
N 480 30 480 60 {lab=enb}
C {devices/lab_pin.sym} 480 60 0 1 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l3 sig_type=std_logic lab=bias_en}
N 480 0 570 0 {lab=vddl}
C {devices/lab_pin.sym} 570 0 0 1 {name=l4 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 -30 780 -60 {lab=enb}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l5 sig_type=std_logic lab=enb}
N 780 30 780 60 {lab=vss}
C {devices/lab_pin.sym} 780 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=bias_en}
N 780 0 870 0 {lab=vss}
C {devices/lab_pin.sym} 870 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Minimum inverter for the enable switches} 400 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=SR
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.06p
ad=0.76p
ps=8.12u
pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1080 -30 1080 -60 {lab=vref}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l9 sig_type=std_logic lab=vref}
N 1080 30 1080 60 {lab=rin}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l10 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l11 sig_type=std_logic lab=enb}
N 1080 0 1170 0 {lab=vref}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l12 sig_type=std_logic lab=vref}
T {PMOS enable from vref, since an NMOS pass
switch at vddl = 1.08 V cannot pass the 0.6 V
replica node at slow_cold} 1000 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=SM
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.06p
ad=0.76p
ps=8.12u
pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1400 -30 1400 -60 {lab=vref}
C {devices/lab_pin.sym} 1400 -60 0 1 {name=l13 sig_type=std_logic lab=vref}
N 1400 30 1400 60 {lab=rm}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l14 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l15 sig_type=std_logic lab=enb}
N 1400 0 1490 0 {lab=vref}
C {devices/lab_pin.sym} 1490 0 0 1 {name=l16 sig_type=std_logic lab=vref}
T {PMOS enable of the tail mirror reference} 1320 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 293 0 0 {name=RR
w=1u
l=34u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 420 263 420 233 {lab=rin}
C {devices/lab_pin.sym} 420 233 0 1 {name=l17 sig_type=std_logic lab=rin}
N 420 323 420 353 {lab=rep}
C {devices/lab_pin.sym} 420 353 0 1 {name=l18 sig_type=std_logic lab=rep}
T {About 9.4 kohm, sets the replica current
(72 uA at typical) from the 1.2 V reference} 400 383 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 293 0 0 {name=MR
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.65p
ad=1.9p
ps=17.12u
pd=11.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 263 800 233 {lab=rep}
C {devices/lab_pin.sym} 800 233 0 1 {name=l19 sig_type=std_logic lab=rep}
N 800 323 800 353 {lab=rs}
C {devices/lab_pin.sym} 800 353 0 1 {name=l20 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 760 293 0 0 {name=l21 sig_type=std_logic lab=rep}
N 800 293 890 293 {lab=vss}
C {devices/lab_pin.sym} 890 293 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Replica of four M1 fingers (1:50), holds M1
near 7.2 uA/um (3.6 mA) at rest in the high
range, rest gm about 1.6 times critical at
slow_cold} 720 383 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1060 293 0 0 {name=RL
w=1u
l=25u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1060 263 1060 233 {lab=rs}
C {devices/lab_pin.sym} 1060 233 0 1 {name=l23 sig_type=std_logic lab=rs}
N 1060 323 1060 353 {lab=vss}
C {devices/lab_pin.sym} 1060 353 0 1 {name=l24 sig_type=std_logic lab=vss}
T {About 6.6 kohm under the replica in the low
range, lifts gb by about 0.17 V for tail
headroom} 1040 383 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 293 0 0 {name=SL
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1440 263 1440 233 {lab=rs}
C {devices/lab_pin.sym} 1440 233 0 1 {name=l25 sig_type=std_logic lab=rs}
N 1440 323 1440 353 {lab=vss}
C {devices/lab_pin.sym} 1440 353 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 293 0 0 {name=l27 sig_type=std_logic lab=range}
N 1440 293 1530 293 {lab=vss}
C {devices/lab_pin.sym} 1530 293 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Shorts the low-range resistor in the high
range} 1360 383 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 293 0 0 {name=PR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1760 263 1760 233 {lab=rep}
C {devices/lab_pin.sym} 1760 233 0 1 {name=l29 sig_type=std_logic lab=rep}
N 1760 323 1760 353 {lab=vss}
C {devices/lab_pin.sym} 1760 353 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 293 0 0 {name=l31 sig_type=std_logic lab=enb}
N 1760 293 1850 293 {lab=vss}
C {devices/lab_pin.sym} 1850 293 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Pulls the replica node to vss while bias_en
is low} 1680 383 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 420 586 0 0 {name=RF
w=0.5u
l=5.3u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 420 556 420 526 {lab=rep}
C {devices/lab_pin.sym} 420 526 0 1 {name=l33 sig_type=std_logic lab=rep}
N 420 616 420 646 {lab=gb}
C {devices/lab_pin.sym} 420 646 0 1 {name=l34 sig_type=std_logic lab=gb}
T {About 16 kohm filter resistor, 1.6 us with
the 100 pF at gb (corner near 100 kHz), 2.2 us
at slow_cold, settled well inside the count} 400 676 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 740 586 0 0 {name=CF
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
N 740 556 740 526 {lab=gb}
C {devices/lab_pin.sym} 740 526 0 1 {name=l35 sig_type=std_logic lab=gb}
N 740 616 740 646 {lab=vss}
C {devices/lab_pin.sym} 740 646 0 1 {name=l36 sig_type=std_logic lab=vss}
T {10 pF filter capacitor, also the RF ground of
the cold end of Lg} 720 676 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1060 586 0 0 {name=RM
w=1u
l=115u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1060 556 1060 526 {lab=rm}
C {devices/lab_pin.sym} 1060 526 0 1 {name=l37 sig_type=std_logic lab=rm}
N 1060 616 1060 646 {lab=nbias}
C {devices/lab_pin.sym} 1060 646 0 1 {name=l38 sig_type=std_logic lab=nbias}
T {About 30 kohm, mirror reference current near
24 uA} 1040 676 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 586 0 0 {name=MM
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1440 556 1440 526 {lab=nbias}
C {devices/lab_pin.sym} 1440 526 0 1 {name=l39 sig_type=std_logic lab=nbias}
N 1440 616 1440 646 {lab=vss}
C {devices/lab_pin.sym} 1440 646 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 586 0 0 {name=l41 sig_type=std_logic lab=nbias}
N 1440 586 1530 586 {lab=vss}
C {devices/lab_pin.sym} 1530 586 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Mirror reference, one 5 um finger of the
112-finger tail device} 1360 676 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 586 0 0 {name=PM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1760 556 1760 526 {lab=nbias}
C {devices/lab_pin.sym} 1760 526 0 1 {name=l43 sig_type=std_logic lab=nbias}
N 1760 616 1760 646 {lab=vss}
C {devices/lab_pin.sym} 1760 646 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 586 0 0 {name=l45 sig_type=std_logic lab=enb}
N 1760 586 1850 586 {lab=vss}
C {devices/lab_pin.sym} 1850 586 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Pulls the mirror gate to vss while bias_en is
low} 1680 676 0 0 0.25 0.25 {}
