* intank bench fixture: supplies, control pins and antenna load around the IP

* Tune word bits
.param coarse_bit3={floor(coarse_code/8)} coarse_bit2={floor(coarse_code/4)-2*floor(coarse_code/8)}
.param coarse_bit1={floor(coarse_code/2)-2*floor(coarse_code/4)} coarse_bit0={coarse_code-2*floor(coarse_code/2)}
.param fine_bit4={floor(fine_code/16)} fine_bit3={floor(fine_code/8)-2*floor(fine_code/16)}
.param fine_bit2={floor(fine_code/4)-2*floor(fine_code/8)} fine_bit1={floor(fine_code/2)-2*floor(fine_code/4)}
.param fine_bit0={fine_code-2*floor(fine_code/2)}

* Supplies
* vdd steps up by supply_step at step_up_time and down to vdd - supply_step at step_down_time.
* The ripple sine (ripple volts peak to peak) is off unless a deck sets ripple after including
* this file, because the last .param of a name wins.
.param ripple=0 ripple_frequency=2meg
Vdd vdd_src 0 pwl(0 {vdd} {step_up_time} {vdd} {step_up_time+100p} {vdd+supply_step} {step_down_time} {vdd+supply_step} {step_down_time+100p} {vdd-supply_step})
Vripple vdd_ripple vdd_src sin(0 {ripple/2} {ripple_frequency})
Rvdd vdd_ripple vdd_wire 0.5
Lvdd vdd_wire vddp {lbond}
Vvddl vddl 0 {vddl}
Vref vref_src 0 1.2
Rvref vref_src vrefp 100

* Control pins
* bias_en is high from the start while bias_enable_time is 0, and its corner then lies at 1 s so
* that it adds no breakpoint. A deck that wants the edge sets bias_enable_time after this file.
.param bias_enable_time=0
Vbias bias_src 0 pwl(0 {vddl*(bias_enable_time<=0)} {max(bias_enable_time,bias_enable_time<=0)} {vddl*(bias_enable_time<=0)} {max(bias_enable_time,bias_enable_time<=0)+100p} {vddl})
Rbias bias_src bias_en 500
Ven en_src 0 pwl(0 {enable_at_start*vddl} {enable_time} {enable_at_start*vddl} {enable_time+100p} {vddl})
Ren en_src en 500
Vrange range_src 0 {high_range*vddl}
Rrange range_src range 500
Vcoarse3 coarse3_src 0 {coarse_bit3*vddl}
Rcoarse3 coarse3_src coarse3 500
Vcoarse2 coarse2_src 0 {coarse_bit2*vddl}
Rcoarse2 coarse2_src coarse2 500
Vcoarse1 coarse1_src 0 {coarse_bit1*vddl}
Rcoarse1 coarse1_src coarse1 500
Vcoarse0 coarse0_src 0 {coarse_bit0*vddl}
Rcoarse0 coarse0_src coarse0 500
Vfine4 fine4_src 0 {fine_bit4*vddl}
Rfine4 fine4_src fine4 500
Vfine3 fine3_src 0 {fine_bit3*vddl}
Rfine3 fine3_src fine3 500
Vfine2 fine2_src 0 {fine_bit2*vddl}
Rfine2 fine2_src fine2 500
Vfine1 fine1_src 0 {fine_bit1*vddl}
Rfine1 fine1_src fine1 500
Vfine0 fine0_src 0 {fine_bit0*vddl}
Rfine0 fine0_src fine0 500

* IP, antenna load and pad
xip vddp 0 vddl vrefp out bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 intank
Rload out 0 50
Cpad out 0 0.3p
