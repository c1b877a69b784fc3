v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 40 0 1 {name=p_vss lab=vss}
C {devices/iopin.sym} 0 80 0 1 {name=p_vddl lab=vddl}
C {devices/ipin.sym} 0 120 0 0 {name=p_en lab=en}
C {devices/iopin.sym} 2200 0 0 0 {name=p_gate lab=gate}
C {devices/iopin.sym} 2200 40 0 0 {name=p_gb lab=gb}
C {devices/iopin.sym} 2200 80 0 0 {name=p_source lab=source}
C {devices/iopin.sym} 2200 120 0 0 {name=p_drain lab=drain}
C {devices/iopin.sym} 2200 160 0 0 {name=p_out lab=out}
C {devices/iopin.sym} 2200 200 0 0 {name=p_source_tank lab=source_tank}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M1
l=0.13u
w=500u
ng=200
m=1
model=sg13_lv_nmos
spiceprefix=X
as=95.75p
ad=95p
ps=581.6u
pd=576u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 -30 480 -60 {lab=drain}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l1 sig_type=std_logic lab=drain}
N 480 30 480 60 {lab=source}
C {devices/lab_pin.sym} 480 60 0 1 {name=l2 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 440 0 0 0 {name=l3 sig_type=std_logic lab=gate}
N 480 0 570 0 {lab=vss}
C {devices/lab_pin.sym} 570 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Oscillator and PA in one, 200 fingers of
2.5 um for Ron under 5 ohm at the current peak} 400 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MH
l=0.13u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=24.3p
ad=22.8p
ps=139.72u
pd=129.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 -30 800 -60 {lab=gate}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l5 sig_type=std_logic lab=gate}
N 800 30 800 60 {lab=gb}
C {devices/lab_pin.sym} 800 60 0 1 {name=l6 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l7 sig_type=std_logic lab=enb}
N 800 0 890 0 {lab=vss}
C {devices/lab_pin.sym} 890 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Hold switch across Lg for the high range,
wide enough for 1.8 mS of held conductance
at slow_cold, where vddl less gb is 0.5 V} 720 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MIP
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
N 1120 -30 1120 -60 {lab=ceiling}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l9 sig_type=std_logic lab=ceiling}
N 1120 30 1120 60 {lab=enb}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l11 sig_type=std_logic lab=en}
N 1120 0 1210 0 {lab=ceiling}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l12 sig_type=std_logic lab=ceiling}
T {Inverter pull-up for MH, from the
ceiling, slow edge is fine} 1040 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MIN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 -30 1420 -60 {lab=enb}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l13 sig_type=std_logic lab=enb}
N 1420 30 1420 60 {lab=floor}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l14 sig_type=std_logic lab=floor}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 sig_type=std_logic lab=en}
N 1420 0 1510 0 {lab=vss}
C {devices/lab_pin.sym} 1510 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Holds enb at the floor against MH's
overlap current while en is high} 1340 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MHP
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=16.7p
ad=15.2p
ps=96.68u
pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1770 -30 1770 -60 {lab=gb}
C {devices/lab_pin.sym} 1770 -60 0 1 {name=l17 sig_type=std_logic lab=gb}
N 1770 30 1770 60 {lab=gate}
C {devices/lab_pin.sym} 1770 60 0 1 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l19 sig_type=std_logic lab=hg}
N 1770 0 1860 0 {lab=gb}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l20 sig_type=std_logic lab=gb}
T {PMOS half of the hold, in an n-well of its
own at gb, holds the low range where gb sits
near 0.75 V and MH is below threshold} 1690 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 420 586 0 0 {name=RH1
w=0.5u
l=6.2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 420 556 420 526 {lab=en}
C {devices/lab_pin.sym} 420 526 0 1 {name=l21 sig_type=std_logic lab=en}
N 420 616 420 646 {lab=hg}
C {devices/lab_pin.sym} 420 646 0 1 {name=l22 sig_type=std_logic lab=hg}
T {MHP's gate sits at 0.8 vddl with en high
(6.2 um, because en arrives 45 mV under vddl),
so that it stays within 1.32 V of the gate
node's trough at fast_hot and still above
the gate node's crest} 400 676 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 740 586 0 0 {name=RH2
w=0.5u
l=30u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 740 556 740 526 {lab=hg}
C {devices/lab_pin.sym} 740 526 0 1 {name=l23 sig_type=std_logic lab=hg}
N 740 616 740 646 {lab=vss}
C {devices/lab_pin.sym} 740 646 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Lower leg of the divider, about 105 kohm
in all, which is also en's own shunt} 720 676 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 293 0 0 {name=C2
model=cap_cmim
w=44.70u
l=44.70u
m=1
spiceprefix=X}
N 420 263 420 233 {lab=source_tank}
C {devices/lab_pin.sym} 420 233 0 1 {name=l25 sig_type=std_logic lab=source_tank}
N 420 323 420 353 {lab=vss}
C {devices/lab_pin.sym} 420 353 0 1 {name=l26 sig_type=std_logic lab=vss}
T {2.40 pF source tank, resonant near the third
harmonic with Ls (1 - k1^2)} 400 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 740 293 0 0 {name=CZ
model=cap_cmim
w=21.00u
l=21.00u
m=1
spiceprefix=X}
N 740 263 740 233 {lab=drain}
C {devices/lab_pin.sym} 740 233 0 1 {name=l27 sig_type=std_logic lab=drain}
N 740 323 740 353 {lab=out}
C {devices/lab_pin.sym} 740 353 0 1 {name=l28 sig_type=std_logic lab=out}
T {0.66 pF zero-shifting capacitor across T2,
centred so that the held notch at both band
edges is equal at slow_cold and fast_hot} 720 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1060 293 0 0 {name=CD
model=cap_cmim
w=55.33u
l=55.33u
m=1
spiceprefix=X}
N 1060 263 1060 233 {lab=drain}
C {devices/lab_pin.sym} 1060 233 0 1 {name=l29 sig_type=std_logic lab=drain}
N 1060 323 1060 353 {lab=vdd}
C {devices/lab_pin.sym} 1060 353 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {4.25 pF drain tank across Ld, so that its
current closes at Ld's cold end} 1040 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1380 293 0 0 {name=CG
model=cap_cmim
w=14.10u
l=14.10u
m=1
spiceprefix=X}
N 1380 263 1380 233 {lab=gate}
C {devices/lab_pin.sym} 1380 233 0 1 {name=l31 sig_type=std_logic lab=gate}
N 1380 323 1380 353 {lab=vss}
C {devices/lab_pin.sym} 1380 353 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.44 pF fixed tank capacitance, centres the
coarse range with the drawn gate wiring} 1360 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1700 293 0 0 {name=CV
model=cap_cmim
w=73u
l=73u
m=14
spiceprefix=X}
N 1700 263 1700 233 {lab=vdd}
C {devices/lab_pin.sym} 1700 233 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1700 323 1700 353 {lab=vss}
C {devices/lab_pin.sym} 1700 353 0 1 {name=l34 sig_type=std_logic lab=vss}
T {113 pF vdd decoupling at Ld's cold end,
under 1 mA of carrier in a 1 nH bond wire
at fast_hot, where cap_cmim is 10% low.
Units of 73 um, under the kit's largest MIM} 1680 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2020 293 0 0 {name=CGB
model=cap_cmim
w=73u
l=73u
m=11
spiceprefix=X}
N 2020 263 2020 233 {lab=gb}
C {devices/lab_pin.sym} 2020 233 0 1 {name=l35 sig_type=std_logic lab=gb}
N 2020 323 2020 353 {lab=vss}
C {devices/lab_pin.sym} 2020 353 0 1 {name=l36 sig_type=std_logic lab=vss}
T {89 pF RF ground of gb at Lg's cold end, in 73 um units,
with the bias filter's 10 pF, carries the
gate tank's circulating current} 2000 383 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1380 586 0 0 {name=CE
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
N 1380 556 1380 526 {lab=enb}
C {devices/lab_pin.sym} 1380 526 0 1 {name=l37 sig_type=std_logic lab=enb}
N 1380 616 1380 646 {lab=vss}
C {devices/lab_pin.sym} 1380 646 0 1 {name=l38 sig_type=std_logic lab=vss}
T {2 pF on enb, so that MH's gate overlap
swings it by only 14 mV at fast_hot} 1360 676 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1700 586 0 0 {name=RE1
w=0.5u
l=45u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1700 556 1700 526 {lab=ceiling}
C {devices/lab_pin.sym} 1700 526 0 1 {name=l49 sig_type=std_logic lab=ceiling}
N 1700 616 1700 646 {lab=floor}
C {devices/lab_pin.sym} 1700 646 0 1 {name=l50 sig_type=std_logic lab=floor}
T {About 130 kohm from the ceiling, 10 uA. The floor
is fed from the ceiling rather than en, so that
it is up before en's edge} 1680 676 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2020 586 0 0 {name=RE2
w=0.5u
l=1u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2020 556 2020 526 {lab=floor}
C {devices/lab_pin.sym} 2020 526 0 1 {name=l51 sig_type=std_logic lab=floor}
N 2020 616 2020 646 {lab=vss}
C {devices/lab_pin.sym} 2020 646 0 1 {name=l52 sig_type=std_logic lab=vss}
T {3.3 kohm, puts the floor about 30 mV
(0.024 of vddl) over vss, so that enb's
trough stays above vss and MIP never sees
more than vddl} 2000 676 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2340 586 0 0 {name=CL
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
N 2340 556 2340 526 {lab=floor}
C {devices/lab_pin.sym} 2340 526 0 1 {name=l53 sig_type=std_logic lab=floor}
N 2340 616 2340 646 {lab=vss}
C {devices/lab_pin.sym} 2340 646 0 1 {name=l54 sig_type=std_logic lab=vss}
T {5 pF on the floor takes CE's charge at
the en edge, so enb falls under gb within
1 ns and MH lets go of the tank at once} 2320 676 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 880 0 0 {name=WG
model=cparasitic
C=100f
spiceprefix=X}
N 420 850 420 820 {lab=gate}
C {devices/lab_pin.sym} 420 820 0 1 {name=l39 sig_type=std_logic lab=gate}
N 420 910 420 940 {lab=vss}
C {devices/lab_pin.sym} 420 940 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=WS
model=cparasitic
C=40f
spiceprefix=X}
N 600 850 600 820 {lab=source}
C {devices/lab_pin.sym} 600 820 0 1 {name=l41 sig_type=std_logic lab=source}
N 600 910 600 940 {lab=vss}
C {devices/lab_pin.sym} 600 940 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 880 0 0 {name=WD
model=cparasitic
C=40f
spiceprefix=X}
N 780 850 780 820 {lab=drain}
C {devices/lab_pin.sym} 780 820 0 1 {name=l43 sig_type=std_logic lab=drain}
N 780 910 780 940 {lab=vss}
C {devices/lab_pin.sym} 780 940 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 880 0 0 {name=WB
model=cparasitic
C=20f
spiceprefix=X}
N 960 850 960 820 {lab=gb}
C {devices/lab_pin.sym} 960 820 0 1 {name=l45 sig_type=std_logic lab=gb}
N 960 910 960 940 {lab=vss}
C {devices/lab_pin.sym} 960 940 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 880 0 0 {name=WO
model=cparasitic
C=30f
spiceprefix=X}
N 1140 850 1140 820 {lab=out}
C {devices/lab_pin.sym} 1140 820 0 1 {name=l47 sig_type=std_logic lab=out}
N 1140 910 1140 940 {lab=vss}
C {devices/lab_pin.sym} 1140 940 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Wire load estimates for gate (5% of the tank), source, drain, gb and out} 400 970 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2660 586 0 0 {name=RE0
w=0.5u
l=1u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2660 556 2660 526 {lab=vddl}
C {devices/lab_pin.sym} 2660 526 0 1 {name=l90 sig_type=std_logic lab=vddl}
N 2660 616 2660 646 {lab=ceiling}
C {devices/lab_pin.sym} 2660 646 0 1 {name=l91 sig_type=std_logic lab=ceiling}
T {3.3 kohm, the floor's current puts the
ceiling about 30 mV under vddl, so that
en's edge cannot kick enb over vddl} 2640 676 0 0 0.25 0.25 {}
