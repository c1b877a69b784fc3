intank start-up testbench, both ranges, from the held state with the gate bias settled

* The operating point is the state that the sequencer leaves after its count: bias_en high,
* gb settled, en low and the tank held. en then rises at 2 ns through its 500 ohm pin resistor.
* Both ranges run at coarse 4, fine 16, near the band's lower edge at slow_cold, where the tank
* is largest and the start slowest. The post prints the carrier that each range reaches, and the
* codes are chosen again whenever the band moves.
*
* After the transients each range gets the gate admittance at rest with en high, for the growth
* time constant, and .noise at the gate with en low (held) and en high (growing), for the noise
* level that the growth starts from. Itest carries no current in the transients.
.include $ROOT/ip/t1.spice
.include $ROOT/ip/t2.spice
.include $ROOT/ip/intank.spice
.param rng=1 ccode=4 fcode=16 enop=0 ten=2n dvdd=0 tup=1 tdown=2 lbond=1n
.include $ROOT/benches/fixture.spice
Itest 0 xip.gate dc 0 ac 1

.control
option method=gear reltol=1e-4
save v(out) v(en) v(xip.gate)
tran 4p 150n 0 4p
wrdata startup_high.txt v(out) v(en) v(xip.gate)
alterparam rng=0
alterparam ccode=4
reset
tran 4p 150n 0 4p
wrdata startup_low.txt v(out) v(en) v(xip.gate)

* Small-signal runs, low range first
* The transients' save list would hide the noise vectors, so it is dropped first.
delete all
alterparam enop=1
reset
op
ac lin 1401 1.8g 3.2g
let y = 1/v(xip.gate)
wrdata startup_low_ac.txt real(y) imag(y)
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_low_grow_noise.txt onoise_spectrum
alterparam enop=0
reset
op
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_low_held_noise.txt onoise_spectrum

alterparam rng=1
alterparam ccode=4
alterparam enop=1
reset
op
ac lin 1401 1.8g 3.2g
let y = 1/v(xip.gate)
wrdata startup_high_ac.txt real(y) imag(y)
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_high_grow_noise.txt onoise_spectrum
alterparam enop=0
reset
op
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_high_held_noise.txt onoise_spectrum
.endc

.end
