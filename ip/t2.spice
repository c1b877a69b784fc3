* T2 of intank: non-inverting step-down, drain winding Ld and output winding Lo, dotted ends at drain and out
.subckt t2 drain vdd out vss
* ld, lo  step-down to the drain load, with CD across Ld and Co, for about 0 dBm at slow_cold
* k2      coupling, which with CD and Co sets how inductive the drain is at the carrier
* cint    capacitance between the windings, part of the zero-shifting capacitance
* Loss and winding capacitance are modelled as in T1.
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
