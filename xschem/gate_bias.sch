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
N 780 30 780 60 {lab=floor}
C {devices/lab_pin.sym} 780 60 0 1 {name=l6 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 sig_type=std_logic lab=bias_en}
N 780 0 870 0 {lab=vss}
C {devices/lab_pin.sym} 870 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Minimum inverter for the enable switches,
its pull-down on a floor above vss} 400 90 0 0 0.25 0.25 {}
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
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3p
ad=3.8p
ps=32.12u
pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1400 -30 1400 -60 {lab=vref}
C {devices/lab_pin.sym} 1400 -60 0 1 {name=l47 sig_type=std_logic lab=vref}
N 1400 30 1400 60 {lab=refswitch}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l48 sig_type=std_logic lab=refswitch}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l49 sig_type=std_logic lab=enb}
N 1400 0 1490 0 {lab=vref}
C {devices/lab_pin.sym} 1490 0 0 1 {name=l50 sig_type=std_logic lab=vref}
T {Tail reference header from vref, 20 um for
about 2 mV of drop at 25 uA} 1320 90 0 0 0.25 0.25 {}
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
l=14u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1060 263 1060 233 {lab=rs}
C {devices/lab_pin.sym} 1060 233 0 1 {name=l23 sig_type=std_logic lab=rs}
N 1060 323 1060 353 {lab=vss}
C {devices/lab_pin.sym} 1060 353 0 1 {name=l24 sig_type=std_logic lab=vss}
T {About 3.7 kohm under the replica in the low
range, lifts gb by about 0.18 V for tail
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
l=4.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 420 556 420 526 {lab=rep}
C {devices/lab_pin.sym} 420 526 0 1 {name=l33 sig_type=std_logic lab=rep}
N 420 616 420 646 {lab=gb}
C {devices/lab_pin.sym} 420 646 0 1 {name=l34 sig_type=std_logic lab=gb}
T {About 13 kohm filter resistor, 1.3 us with
the 100 pF at gb (corner near 120 kHz), so that
the tail current settles within half the count} 400 676 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 740 586 0 0 {name=CF
model=cap_cmim
w=57.7u
l=57.7u
m=2
spiceprefix=X}
N 740 556 740 526 {lab=gb}
C {devices/lab_pin.sym} 740 526 0 1 {name=l35 sig_type=std_logic lab=gb}
N 740 616 740 646 {lab=vss}
C {devices/lab_pin.sym} 740 646 0 1 {name=l36 sig_type=std_logic lab=vss}
T {10 pF filter capacitor in two units under the
kit's largest MIM, part of gb's RF ground} 720 676 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=SN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3p
ad=3.8p
ps=32.12u
pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1760 -30 1760 -60 {lab=refswitch}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=l51 sig_type=std_logic lab=refswitch}
N 1760 30 1760 60 {lab=refsupply}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l52 sig_type=std_logic lab=refsupply}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l53 sig_type=std_logic lab=range}
N 1760 0 1850 0 {lab=vref}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l54 sig_type=std_logic lab=vref}
T {Second header, opens in the high range,
where ST shorts the tail; 20 um as SM} 1680 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1060 586 0 0 {name=RM
w=1u
l=150u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1060 556 1060 526 {lab=refsupply}
C {devices/lab_pin.sym} 1060 526 0 1 {name=l55 sig_type=std_logic lab=refsupply}
N 1060 616 1060 646 {lab=sense}
C {devices/lab_pin.sym} 1060 646 0 1 {name=l56 sig_type=std_logic lab=sense}
T {Sets the tail current, about 39 kohm:
112 (vref - rs) / RM, 2.8 mA at typical} 1040 676 0 0 0.25 0.25 {}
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
N 1440 556 1440 526 {lab=sense}
C {devices/lab_pin.sym} 1440 526 0 1 {name=l57 sig_type=std_logic lab=sense}
N 1440 616 1440 646 {lab=vss}
C {devices/lab_pin.sym} 1440 646 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 586 0 0 {name=l59 sig_type=std_logic lab=nbias}
N 1440 586 1530 586 {lab=vss}
C {devices/lab_pin.sym} 1530 586 0 1 {name=l60 sig_type=std_logic lab=vss}
T {One 5 um finger of MT, drawn in MT's array;
held at rs, which tracks MT's Vds} 1360 676 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1760 526 0 1 {name=l61 sig_type=std_logic lab=nbias}
N 1760 616 1760 646 {lab=vss}
C {devices/lab_pin.sym} 1760 646 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 586 0 0 {name=l63 sig_type=std_logic lab=enb}
N 1760 586 1850 586 {lab=vss}
C {devices/lab_pin.sym} 1850 586 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Pulls the mirror gate to vss while bias_en is
low; minimum size} 1680 676 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 586 0 0 {name=PN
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
N 2080 556 2080 526 {lab=nbias}
C {devices/lab_pin.sym} 2080 526 0 1 {name=l65 sig_type=std_logic lab=nbias}
N 2080 616 2080 646 {lab=vss}
C {devices/lab_pin.sym} 2080 646 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 586 0 0 {name=l67 sig_type=std_logic lab=range}
N 2080 586 2170 586 {lab=vss}
C {devices/lab_pin.sym} 2170 586 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Pulls the mirror gate to vss in the high
range; minimum size} 2000 676 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MA
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 850 440 820 {lab=common}
C {devices/lab_pin.sym} 440 820 0 1 {name=l69 sig_type=std_logic lab=common}
N 440 910 440 940 {lab=mirror}
C {devices/lab_pin.sym} 440 940 0 1 {name=l70 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 400 880 0 0 {name=l71 sig_type=std_logic lab=sense}
N 440 880 530 880 {lab=refsupply}
C {devices/lab_pin.sym} 530 880 0 1 {name=l72 sig_type=std_logic lab=refsupply}
T {Amplifier input at sense (non-inverting).
PMOS for the 0.15 V input level, 4u/2u for
an offset near 5 mV rms} 360 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 850 800 820 {lab=common}
C {devices/lab_pin.sym} 800 820 0 1 {name=l73 sig_type=std_logic lab=common}
N 800 910 800 940 {lab=nbias}
C {devices/lab_pin.sym} 800 940 0 1 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 880 0 0 {name=l75 sig_type=std_logic lab=rs}
N 800 880 890 880 {lab=refsupply}
C {devices/lab_pin.sym} 890 880 0 1 {name=l76 sig_type=std_logic lab=refsupply}
T {Input at rs, the replica's source, which
sits at the tail's own DC; sized as MA} 720 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 880 0 0 {name=MC
l=2u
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
N 1120 850 1120 820 {lab=mirror}
C {devices/lab_pin.sym} 1120 820 0 1 {name=l77 sig_type=std_logic lab=mirror}
N 1120 910 1120 940 {lab=vss}
C {devices/lab_pin.sym} 1120 940 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l79 sig_type=std_logic lab=mirror}
N 1120 880 1210 880 {lab=vss}
C {devices/lab_pin.sym} 1210 880 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Mirror load near MM's current density, so
that its diode sits near nbias; 1u/2u for
its share of the offset} 1040 970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 880 0 0 {name=MD
l=2u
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
N 1440 850 1440 820 {lab=nbias}
C {devices/lab_pin.sym} 1440 820 0 1 {name=l81 sig_type=std_logic lab=nbias}
N 1440 910 1440 940 {lab=vss}
C {devices/lab_pin.sym} 1440 940 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l83 sig_type=std_logic lab=mirror}
N 1440 880 1530 880 {lab=vss}
C {devices/lab_pin.sym} 1530 880 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Output half of the mirror load, sized as MC} 1360 970 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1740 880 0 0 {name=RT
w=0.5u
l=110u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1740 850 1740 820 {lab=refsupply}
C {devices/lab_pin.sym} 1740 820 0 1 {name=l85 sig_type=std_logic lab=refsupply}
N 1740 910 1740 940 {lab=common}
C {devices/lab_pin.sym} 1740 940 0 1 {name=l86 sig_type=std_logic lab=common}
T {About 300 kohm amplifier tail, 1.7 uA;
the input level is fixed, so a resistor serves} 1720 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2060 880 0 0 {name=WX
model=cparasitic
C=20f
spiceprefix=X}
N 2060 850 2060 820 {lab=sense}
C {devices/lab_pin.sym} 2060 820 0 1 {name=l87 sig_type=std_logic lab=sense}
N 2060 910 2060 940 {lab=vss}
C {devices/lab_pin.sym} 2060 940 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Wire load estimate at sense} 2040 970 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2380 880 0 0 {name=WN
model=cparasitic
C=50f
spiceprefix=X}
N 2380 850 2380 820 {lab=nbias}
C {devices/lab_pin.sym} 2380 820 0 1 {name=l89 sig_type=std_logic lab=nbias}
N 2380 910 2380 940 {lab=vss}
C {devices/lab_pin.sym} 2380 940 0 1 {name=l90 sig_type=std_logic lab=vss}
T {Wire load estimate of nbias to MT} 2360 970 0 0 0.25 0.25 {}
T {Tail reference: the amplifier MA to MD holds MM's drain at rs through MM's gate, nbias,
so RM sets the current at MT's own Vds. MT's gate capacitance is the dominant pole.} 400 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 420 1400 0 0 {name=RB1
w=0.5u
l=45u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 420 1370 420 1340 {lab=vddl}
C {devices/lab_pin.sym} 420 1340 0 1 {name=l91 sig_type=std_logic lab=vddl}
N 420 1430 420 1460 {lab=floor}
C {devices/lab_pin.sym} 420 1460 0 1 {name=l92 sig_type=std_logic lab=floor}
T {About 130 kohm from vddl, 10 uA, so that
the floor is up before bias_en's edge} 400 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 740 1400 0 0 {name=RB2
w=0.5u
l=1u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 740 1370 740 1340 {lab=floor}
C {devices/lab_pin.sym} 740 1340 0 1 {name=l93 sig_type=std_logic lab=floor}
N 740 1430 740 1460 {lab=vss}
C {devices/lab_pin.sym} 740 1460 0 1 {name=l94 sig_type=std_logic lab=vss}
T {3.3 kohm, holds enb about 30 mV over vss,
so that the carrier it picks up cannot pull
it under vss and put more than vddl across MIP} 720 1490 0 0 0.25 0.25 {}
