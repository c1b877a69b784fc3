* T1 of intank: gate winding Lg and source winding Ls, dotted ends at gate and source

* Lumped model outside the drawn core. Winding loss is a series resistor for Q = 10 at f0, so Q
* rises in proportion above f0, and a shunt capacitor puts the gate winding's self-resonance at srf.
.subckt t1 gate gb source tail
* lg   1.56 nH, the gate tank's inductor, sized with the drawn gate straps and 0.44 pF of fixed CG;
*      larger than Ls, so that the gate swings several times the source
* ls   0.22 nH, with C2 (3.0 pF) across its leakage Ls (1 - k1^2) the source tank resonates near 3 f0
* k1   0.51, raised from 0.45 to restore the start with the drawn straps' 0.35 nH in the loop;
*      the gate-drain peak at fast_hot still stays under 1.2 V
* srf  12 GHz, winding capacitance of a spiral of this size
.param lg=1.56n ls=0.22n k1=0.51 q=10 f0=2.44g srf=12g
Lg gate g1 {lg}
Rg g1 gb {6.2831853*f0*lg/q}
Ls source s1 {ls}
Rs s1 tail {6.2831853*f0*ls/q}
K1 Lg Ls {k1}
Cwg gate gb {1/((6.2831853*srf)**2*lg)}
.ends t1
