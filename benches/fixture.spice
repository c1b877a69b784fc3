* intank bench fixture: supplies, control pins and antenna load around the IP

* The including deck sets rng, ccode, fcode, enop (1 to have en high at the operating point,
* for small-signal runs), ten (enable time), and dvdd, tup and tdown (a vdd step up by dvdd at
* tup and down to vdd - dvdd at tdown), and lbond, the vdd bond wire's inductance.
* A sine of ripple volts peak to peak at fripple rides on vdd. It is off unless a deck sets ripple
* after including this file, as for tbias below.
.param bit3={floor(ccode/8)} bit2={floor(ccode/4)-2*floor(ccode/8)}
.param bit1={floor(ccode/2)-2*floor(ccode/4)} bit0={ccode-2*floor(ccode/2)}
.param fbit4={floor(fcode/16)} fbit3={floor(fcode/8)-2*floor(fcode/16)}
.param fbit2={floor(fcode/4)-2*floor(fcode/8)} fbit1={floor(fcode/2)-2*floor(fcode/4)}
.param fbit0={fcode-2*floor(fcode/2)}

* supplies
.param ripple=0 fripple=2meg
Vdd vdd_src 0 pwl(0 {vdd} {tup} {vdd} {tup+100p} {vdd+dvdd} {tdown} {vdd+dvdd} {tdown+100p} {vdd-dvdd})
Vripple vdd_ripple vdd_src sin(0 {ripple/2} {fripple})
Rvdd vdd_ripple vdd_wire 0.5
Lvdd vdd_wire vddp {lbond}
Vvddl vddl 0 {vddl}
Vref vref_src 0 1.2
Rvref vref_src vrefp 100

* control pins
* bias_en rises at tbias, or is high from the start with tbias = 0, whose corner then lies at 1 s so
* that it adds no breakpoint. A deck sets tbias after including this file, because the last .param
* of a name wins.
.param tbias=0
Vbias bias_src 0 pwl(0 {vddl*(tbias<=0)} {max(tbias,tbias<=0)} {vddl*(tbias<=0)} {max(tbias,tbias<=0)+100p} {vddl})
Rbias bias_src bias_en 500
Ven en_src 0 pwl(0 {enop*vddl} {ten} {enop*vddl} {ten+100p} {vddl})
Ren en_src en 500
Vrange range_src 0 {rng*vddl}
Rrange range_src range 500
Vc3 c3_src 0 {bit3*vddl}
Rc3 c3_src c3 500
Vc2 c2_src 0 {bit2*vddl}
Rc2 c2_src c2 500
Vc1 c1_src 0 {bit1*vddl}
Rc1 c1_src c1 500
Vc0 c0_src 0 {bit0*vddl}
Rc0 c0_src c0 500
Vf4 f4_src 0 {fbit4*vddl}
Rf4 f4_src f4 500
Vf3 f3_src 0 {fbit3*vddl}
Rf3 f3_src f3 500
Vf2 f2_src 0 {fbit2*vddl}
Rf2 f2_src f2 500
Vf1 f1_src 0 {fbit1*vddl}
Rf1 f1_src f1 500
Vf0 f0_src 0 {fbit0*vddl}
Rf0 f0_src f0 500

* IP and antenna port with pad capacitance
xip vddp 0 vddl vrefp out bias_en en range c3 c2 c1 c0 f4 f3 f2 f1 f0 intank
Rload out 0 50
Cpad out 0 0.3p
