* intank: the IP, core with its two transformers
.subckt intank vdd vss vddl vref out bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0
xcore core_vdd vss vddl vref bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0
+ gate gb source tail drain core_out source_tank intank_core
xt1 t1_gate t1_gb t1_source t1_tail t1
xt2 t2_drain vdd out vss t2

* Straps
* Magic extracts no inductance, so each drawn strap between the core and a transformer terminal
* gets the straight-strap estimate L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH, l in mm. M1's and the
* tail switch's straps run from the middle of their arrays to the pins on the core's west edge.
* gate bar, Metal2 1.0 um wide, 79 um
Lgate gate t1_gate 0.082n
* gb, TopMetal2 20 um wide and 400 um from its decoupling array, then Metal5 14 um wide, 65 um
Lgb gb t1_gb 0.36n
* source bar, Metal2 and Metal3 1.6 um wide, 79 um
Lsource source t1_source 0.076n
* C2's own strap, TopMetal1 12 um wide, 44 um
Lsource_tank source_tank t1_source 0.02n
* tail switch drain bar, Metal3 1.6 um wide, 77 um (0.075 nH), and its return to the vdd
* decoupling's vss, the stacked source bar 77 um (0.075 nH) and TopMetal2 28 um wide, 80 um (0.034 nH)
Ltail tail t1_tail 0.185n
* drain bar, Metal3 to Metal5 1.6 um wide, 79 um
Ldrain drain t2_drain 0.07n
* out, TopMetal2 4.3 um wide, 130 um from CZ and Co to the pin
Lout core_out out 0.10n
* vdd, TopMetal1 26 um wide, 50 um from the vdd decoupling to the pin that T2 and the bond wire share
Lvdd core_vdd vdd 0.02n
.ends intank
