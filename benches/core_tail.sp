intank_core alone, low-range tail current at rest

* The transformers' windings are DC shorts here, so M1 carries the whole tail current from vdd.
Xcore vdd 0 vddl vref bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0
+ gate gb source tail drain out source intank_core
Vdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vref vref 0 1.2
Vbias bias_en 0 {vddl}
Ven en 0 {vddl}
Vrange range 0 0

* coarse 8, fine 16
Vcoarse3 coarse3 0 {vddl}
Vcoarse2 coarse2 0 0
Vcoarse1 coarse1 0 0
Vcoarse0 coarse0 0 0
Vfine4 fine4 0 {vddl}
Vfine3 fine3 0 0
Vfine2 fine2 0 0
Vfine1 fine1 0 0
Vfine0 fine0 0 0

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
