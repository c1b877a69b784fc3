intank start-up testbench, both ranges, from the held state with the gate bias settled

.include $ROOT/ip/t1.spice
.include $ROOT/ip/t2.spice
.include $ROOT/ip/intank.spice
* High 9/0 and low 6/24 run at 2.403 and 2.406 GHz at slow_cold on the extracted layout, the
* band's lower edge with the fewest fine units on. High 6/31 (2.400 GHz) is the same edge with
* the fine bank fully on, and high 5/26 (2.441 GHz) a 2.44 GHz code with most of it on, where the
* fine switches' loss weighs most. The codes must be chosen again whenever the band moves.
.param high_range=1 coarse_code=9 fine_code=0 enable_at_start=0 enable_time=2n supply_step=0 step_up_time=1 step_down_time=2 lbond=1n
.include $ROOT/benches/fixture.spice
Itest 0 xip.gate dc 0 ac 1

.control
option method=gear reltol=1e-4
save v(out) v(en) v(xip.gate)

* Enable edges
* The operating point stands for the end of the sequencer's count, with bias_en high, gb settled
* and the tank held. en then rises at 2 ns through its 500 ohm pin resistor. The low range
* settles within 60 ns, so its record is shorter.
tran 4p 150n 0 4p
wrdata startup_high.txt v(out) v(en) v(xip.gate)
alterparam coarse_code=6
alterparam fine_code=31
reset
tran 4p 150n 0 4p
wrdata startup_fine_edge.txt v(out) v(en) v(xip.gate)
alterparam coarse_code=5
alterparam fine_code=26
reset
tran 4p 150n 0 4p
wrdata startup_fine_mid.txt v(out) v(en) v(xip.gate)
alterparam high_range=0
alterparam coarse_code=6
alterparam fine_code=24
reset
tran 4p 110n 0 4p
wrdata startup_low.txt v(out) v(en) v(xip.gate)

* Growth admittance and gate noise, low range first
* The transients' save list would hide the noise vectors, so it is dropped first.
delete all
alterparam enable_at_start=1
reset
op
ac lin 1401 1.8g 3.2g
let y = 1/v(xip.gate)
wrdata startup_low_ac.txt real(y) imag(y)
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_low_grow_noise.txt onoise_spectrum
alterparam enable_at_start=0
reset
op
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_low_held_noise.txt onoise_spectrum

* High range
alterparam high_range=1
alterparam coarse_code=9
alterparam fine_code=0
alterparam enable_at_start=1
reset
op
ac lin 1401 1.8g 3.2g
let y = 1/v(xip.gate)
wrdata startup_high_ac.txt real(y) imag(y)
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_high_grow_noise.txt onoise_spectrum
alterparam enable_at_start=0
reset
op
noise v(xip.gate) Itest lin 1401 1.8g 3.2g
setplot previous
wrdata startup_high_held_noise.txt onoise_spectrum
.endc

.end
