v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1880 0 0 0 {name=p_out lab=out}
C {devices/iopin.sym} 1880 40 0 0 {name=p_tail lab=tail}
C {devices/iopin.sym} 0 0 0 1 {name=p_vss lab=vss}
C {devices/iopin.sym} 0 40 0 1 {name=p_vdd lab=vdd}
C {devices/ipin.sym} 0 80 0 0 {name=p_range lab=range}
C {devices/ipin.sym} 0 120 0 0 {name=p_nbias lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CF
model=cap_cmim
w=26.50u
l=26.50u
m=1
spiceprefix=X}
N 420 -30 420 -60 {lab=out}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l1 sig_type=std_logic lab=out}
N 420 30 420 60 {lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l2 sig_type=std_logic lab=vss}
T {1.06 pF fixed Co, small enough with SC's off
capacitance that the low range's drain stays
inductive at slow_cold} 400 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 740 0 0 0 {name=CS
model=cap_cmim
w=33.00u
l=33.00u
m=1
spiceprefix=X}
N 740 -30 740 -60 {lab=out}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l3 sig_type=std_logic lab=out}
N 740 30 740 60 {lab=nco}
C {devices/lab_pin.sym} 740 60 0 1 {name=l4 sig_type=std_logic lab=nco}
T {1.64 pF switched in the high range, 2.7 pF
of Co in all, which holds vgd_peak at fast_hot} 720 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=SC
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
as=39.5p
ad=38p
ps=225.8u
pd=215.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -30 1120 -60 {lab=nco}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l5 sig_type=std_logic lab=nco}
N 1120 30 1120 60 {lab=vss}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l7 sig_type=std_logic lab=range}
N 1120 0 1210 0 {lab=vss}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Co switch, about 3.5 ohm on against the 40 ohm
of CS, so the high range keeps its output Q} 1040 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1380 0 0 0 {name=RC
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1380 -30 1380 -60 {lab=nco}
C {devices/lab_pin.sym} 1380 -60 0 1 {name=l9 sig_type=std_logic lab=nco}
N 1380 30 1380 60 {lab=vdd}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {Off-node bias to vdd} 1360 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 278 0 0 {name=ST
l=0.13u
w=1000u
ng=200
m=1
model=sg13_lv_nmos
spiceprefix=X
as=191.5p
ad=190p
ps=1087u
pd=1076u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 248 480 218 {lab=tail}
C {devices/lab_pin.sym} 480 218 0 1 {name=l11 sig_type=std_logic lab=tail}
N 480 308 480 338 {lab=vss}
C {devices/lab_pin.sym} 480 338 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 278 0 0 {name=l13 sig_type=std_logic lab=range}
N 480 278 570 278 {lab=vss}
C {devices/lab_pin.sym} 570 278 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Tail short in the high range, under 1 ohm
against Ls} 400 368 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 278 0 0 {name=MT
l=0.5u
w=560u
ng=112
m=1
model=sg13_lv_nmos
spiceprefix=X
as=107.9p
ad=106.4p
ps=613.2u
pd=602.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 248 800 218 {lab=tail}
C {devices/lab_pin.sym} 800 218 0 1 {name=l15 sig_type=std_logic lab=tail}
N 800 308 800 338 {lab=vss}
C {devices/lab_pin.sym} 800 338 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 278 0 0 {name=l17 sig_type=std_logic lab=nbias}
N 800 278 890 278 {lab=vss}
C {devices/lab_pin.sym} 890 278 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Low-range tail current source, 112 fingers
of 5u/0.5u, each as MM, so 112 times RM's
current (2.5 mA at typical). Its Vds cannot
drop much: the tail's DC rises about 30 mV
when the oscillator runs, and MT must stay
out of triode through that rise} 720 368 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1060 278 0 0 {name=CB
model=cap_cmim
w=57.7u
l=57.7u
m=2
spiceprefix=X}
N 1060 248 1060 218 {lab=tail}
C {devices/lab_pin.sym} 1060 218 0 1 {name=l19 sig_type=std_logic lab=tail}
N 1060 308 1060 338 {lab=vss}
C {devices/lab_pin.sym} 1060 338 0 1 {name=l20 sig_type=std_logic lab=vss}
T {10 pF RF bypass of the tail, two units under the kit's largest MIM} 1040 368 0 0 0.25 0.25 {}
