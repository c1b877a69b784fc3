intank start-up testbench, both ranges, from the held state with the gate bias settled

* The operating point is the state that the sequencer leaves after its count: bias_en high,
* gb settled, en low and the tank held. en then rises at 2 ns through its 500 ohm pin resistor.
* Each range is tuned near the band's lower edge at slow_cold, its slowest start in the band.
.include $ROOT/ip/t1.spice
.include $ROOT/ip/t2.spice
.include $ROOT/ip/intank.spice
.param rng=1 ccode=6 fcode=16 enop=0 ten=2n dvdd=0 tup=1 tdown=2
.include $ROOT/benches/fixture.spice

.control
option method=gear reltol=1e-4
save v(out) v(en)
tran 4p 150n 0 4p
wrdata startup_high.txt v(out) v(en)
alterparam rng=0
alterparam ccode=7
reset
tran 4p 150n 0 4p
wrdata startup_low.txt v(out) v(en)
.endc

.end
