intank_core alone, low-range tail current at rest

* The transformers' windings are DC shorts here, so M1 carries the whole tail current from vdd.
Xcore vdd 0 vddl vref bias_en en range c3 c2 c1 c0 f4 f3 f2 f1 f0 gate gb source tail drain out source intank_core
Vdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vref vref 0 1.2
Vbias bias_en 0 {vddl}
Ven en 0 {vddl}
Vrange range 0 0

* coarse 8, fine 16
Vc3 c3 0 {vddl}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vf4 f4 0 {vddl}
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* windings
Vlg gate gb 0
Vls source tail 0
Vld vdd drain 0
Vlo out 0 0

.control
op
let tail_ma = i(vld)*1e3
print tail_ma
.endc
.end
