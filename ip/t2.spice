* T2 of intank: non-inverting step-down, drain winding Ld and output winding Lo, dotted ends at drain and out

* Lumped model outside the drawn core, with the same loss and winding capacitance as T1 and an
* inter-winding capacitance cint.
.subckt t2 drain vdd out vss
* ld, lo  0.53 nH and 0.9 nH, a step-down that with CD across Ld and Co lets the high range make
*         about 0 dBm at slow_cold through the drawn drain and out straps
* k2      0.56, loose enough that the drain stays slightly inductive across the band
* cint    20 fF between windings, part of the zero-shifting capacitance
.param ld=0.53n lo=0.9n k2=0.56 q=10 f0=2.44g srf=12g cint=20f
Ld drain d1 {ld}
Rd d1 vdd {6.2831853*f0*ld/q}
Lo out o1 {lo}
Ro o1 vss {6.2831853*f0*lo/q}
K2 Ld Lo {k2}
Cwd drain vdd {1/((6.2831853*srf)**2*ld)}
Cwo out vss {1/((6.2831853*srf)**2*lo)}
Cint drain out {cint}
.ends t2
