* T1 of intank: gate winding Lg and source winding Ls, dotted ends at gate and source
.subckt t1 gate gb source tail
* lg   the gate tank's inductor, larger than Ls so that the gate swings several times the source
* ls   with C2 across its leakage Ls (1 - k1^2), the source tank resonates near 3 f0
* k1   coupling, raised from 0.45 to restore the start through the drawn straps; it also sets
*      the gate-drain peak (vgd_peak)
* srf  winding capacitance of a spiral of this size
.param lg=1.56n ls=0.22n k1=0.51 q=10 f0=2.44g srf=12g

* Winding loss is a series resistor for Q = 10 at f0, so Q rises in proportion above f0.
Lg gate g1 {lg}
Rg g1 gb {6.2831853*f0*lg/q}
Ls source s1 {ls}
Rs s1 tail {6.2831853*f0*ls/q}
K1 Lg Ls {k1}
Cwg gate gb {1/((6.2831853*srf)**2*lg)}
.ends t1
