Design notes
============

Each failure met while designing intank, with its cause and its fix. Figures are from the
schematic at typical unless a corner is named.

Inverting T2 in the first deck
------------------------------

The first exploratory deck gave HD2 of -11 to -16 dBc and a DC current near 15 mA. Its T2 had the
dotted end of Ld at vdd, so it was an inverting transformer and Cz made no notch. With the dotted
ends at drain and out (non-inverting, as the zero-shifting technique needs) HD2 fell to -40 to
-50 dBc. ip/t2.spice now names the dotted ends.

Oscillation set by the drain tank
---------------------------------

With the drain tank resonant inside the band, M1's gate-drain overlap capacitance (0.41 fF/um,
about 0.2 pF at 500 um) coupled the two tanks, and the carrier moved by 100 MHz with the drain
capacitance. Setting k1 to zero stopped the oscillation, so the mode was still the
source-to-gate one. T2 was redesigned with the drain slightly inductive across the band
(k2 = 0.5, Ld 1.14 nH, Lo 0.99 nH, Cz 0.64 pF, 2.0 pF at the drain), which kept the pulling
small. The notch of that T2 was -29.8 dB at typical and -27.3 dB at fast_hot, short of the
-30 dB row, until the corner work moved Cz and the drain tank (Drain tank at resonance, below).

Bias enable switch at slow_cold
-------------------------------

The first gate-bias cell enabled the replica with an NMOS pass switch driven from vddl. At
slow_cold (vddl = 1.08 V) its gate-source voltage against the 0.6 V replica node was below
threshold, and the rest current fell from 3.3 mA to 0.47 mA. Both reference branches now use a
PMOS switch at vref, driven from the inverted enable.

Low range that did not start
----------------------------

With a 1.7 mA tail the gate admittance of the low range stayed positive at coarse codes 12 to 15
(carrier 2.30 to 2.37 GHz), and the transient showed no carrier at code 15. The critical gm rises
with the tank capacitance, so the lower codes need the most current. The tail mirror was widened
to about 2.5 mA, k1 raised from 0.55 to 0.6, and the switched part of Co taken out of the low range
to keep its level near -10 dBm. The growth time constant is now a row of its own
(startup_growth).

Tail current source in triode
-----------------------------

With 4 kohm under the replica in the low range, gb sat 70 mV above the source's need and the tail
device ran in triode, so the supply current rose from 2.3 mA at rest to 2.9 mA while oscillating.
The low-range resistor is now 6.6 kohm (25 um of rppd), and the current stays at the mirror's
value.

Tail reference
--------------

The first tail mirror gave 112 (vref - Vgs) / R and moved -21% and +26% over the corners. The
tail current now comes from an rppd, RM, from a switched vref into MM, one finger of MT. A small
amplifier (PMOS input pair MA and MB, NMOS mirror load, rhigh tail) drives nbias, the gate of MM
and MT, so that MM's drain (sense) sits at rs, the replica's source. In the low range rs rests
within 20 mV of the tail node at every corner, because the replica runs near M1's current
density, so MM and MT share their Vds and RM alone sets the current at 112 (vref - rs) / RM.
MT's gate capacitance is the loop's dominant pole, and no compensation capacitor is needed. The
reference is off while bias_en is low and in the high range, where ST shorts the tail.

The tailbias bench prints the tail current at rest, the loop's phase margin and the tail
current's settling from bias_en with everything off before it (schematic, signoff sim):

=================================== ========= ========= =========
Figure                              typical   slow_cold fast_hot
=================================== ========= ========= =========
Tail current at rest                2.455 mA  2.258 mA  2.689 mA
Tail current oscillating            2.543 mA  2.337 mA  2.781 mA
rs (amplifier setpoint)             0.170 V   0.153 V   0.188 V
MT's Vds at rest, oscillating       0.160 V,  0.135 V,  0.191 V,
                                    0.189 V   0.160 V   0.223 V
Loop phase margin, crossover        81.7 deg, 81.2 deg, 82.3 deg,
                                    5.2 MHz   5.2 MHz   5.2 MHz
Settling within 5% from bias_en     5.9 us    9.8 us    3.2 us
Reference's own current from vref   23.7 uA   21.7 uA   26.3 uA
=================================== ========= ========= =========

The oscillating figures come from ad hoc 100 ns low-range runs at the carrier bench's codes,
where the current is 3.5% above its rest value at each corner. The
reference draws nothing from vddl, and its vref current is already in the carrier bench's DC
power. Over 8 mismatch samples at typical the tail current spans 2.387 to 2.545 mA (2.2% rms),
mostly MM against MT and the amplifier's offset of about 5 mV rms.

The level follows RM steeply. At typical and a fixed code, RM of 160, 178 and 196 um gave
-8.60, -9.94 and -11.42 dBm, because the gate swing grows with the current as well, so the
output goes nearly as the cube of the current. One um of RM (at 1 um wide) moves the level by
about -0.08 dB.

Setpoint from a divider
-----------------------

The amplifier first held sense at a fixed 0.16 V from a divider of vref. The tail node rests at
0.135 V at slow_cold and 0.187 V at fast_hot, so MT carried 2.7% less and 3.4% more than its
ratio, and the tail current spread was -10.8% and +13.7% (2.23, 2.50 and 2.86 mA). Taking rs as
the setpoint cut the spread to -8.0% and +9.5%. The rest of it is rppd's own +9.2% and -9.0%,
less about 1.7% from rs, which moves the other way.

Amplifier offset
----------------

With a 2u/1u input pair and a 0.5u/1u mirror load, 8 mismatch samples put sense up to 16 mV from
rs and the tail current spread was 3.1% rms. The mismatch of the small NMOS load was the larger
part. A 4u/2u pair and a 1u/2u load halved the offset and brought the spread to 2.2% rms, at the
cost of about 5 degrees of phase margin.

Tail settling waits for gb
--------------------------

From bias_en the reference itself settles in about 1 us, but the tail current can only flow once
M1 carries it, and M1's gate is gb behind its filter. With the gate tank's capacitance on gb
through the held Lg, the filter's time constant is near 3.3 us at slow_cold, and the tail current
reaches 95% only when the tail node is within about 35 mV of its final value. The tail_start
row gives 9.8 us at slow_cold against 8 us. Three ad hoc runs of the transient at slow_cold
moved it little against the 9.5 us that the same runs gave for the design as it stands: 112
fingers of 10u/1u for MT and MM gave 9.2 us, 224 fingers of 10u/1u with twice RM gave 8.6 us, and
RL of 45 um gave 7.9 us, at the cost of 67 mV more tail headroom (0.20 V at rest) and 7% less
current. The row stays open, because it depends on the gb filter, which is being reworked.
Scaled from today's run, a time constant near 2.4 us at slow_cold would bring it near 7 us.

Less tail headroom
------------------

A lower RL lowers the tail's DC, and at rest the mirror still holds, because MM follows rs. When
the oscillator runs, the tail's DC rises by 30 to 40 mV, which MM cannot follow. At typical the
oscillating tail current was 2.55 mA with RL of 25 um (tail 0.19 V), 2.87 mA with 15 um (0.15 V)
and 3.41 mA with 10 um (0.12 V), against 2.46, 2.58 and 2.66 mA at rest. Fingers of 10u/1u gave
the same rise (2.95 mA with 15 um), so RL stays at 25 um and MT keeps its 5u/0.5u fingers.

Low-range efficiency at fast_hot
--------------------------------

With the tail current flat to within +/-10%, the output at equal current still differs by corner.
Against typical, the low range gives 1.0 dB more per mA squared at slow_cold and 1.3 dB less at
fast_hot, and the efficiency goes as the current over vdd. With the typical level set to
-10.04 dBm (7.45%), the carrier bench gave -9.81 dBm and 9.53% at slow_cold and -10.58 dBm and
5.48% at fast_hot, below the specification's 7%. The first circuit's +26% of current at fast_hot
had hidden this. No single current now meets both low-range rows at every corner, so the window
depends on T2's low-range load over the cap corner.

Fine span shorter than the coarse step
--------------------------------------

The first tuning run at typical gave a least overlap of -0.7 MHz. The fine bank's least
significant step was 1.7 fF instead of 3.1 fF, because the rhigh bias resistor adds its own
capacitance to each off node, and that weighs most on the smallest bits. The fine unit grew from
1.5 um to 1.75 um square, so that the fine span is about 1.5 coarse steps.

Small-signal runs with the tank held
------------------------------------

The first gate-admittance runs had en low at the operating point, so the hold switch shorted
Lg and the high range showed a positive conductance. The bench fixture now takes enable_at_start, which
holds en high at the operating point for small-signal runs only.

Hold switch that did not hold
-----------------------------

The first hold switch was one 20 um NMOS across Lg, driven from the inverted enable at vddl. Its
gate drive is vddl less gb, which is 0.58 V in the high range at slow_cold and under 0.4 V in the
low range, where gb sits near 0.7 V. The gate admittance with en low showed it. At slow_cold the
conductance stayed negative in both ranges (-1.7 mS in the high range at coarse 0), and at
typical the low range was not held at coarse 0 either, so the oscillator could start from noise
before en. The noise-free benches did not show it, because they start from a settled operating
point with nothing to kick the tank. It came to light when a planted fault on this switch was
not caught. The hold switch is now a transmission gate, a 40 um NMOS from the inverted enable and
an 80 um PMOS from en in an n-well of its own at gb. The NMOS holds the high range and the PMOS
the low range, and with en low the conductance is now +2.9 mS or more at every corner and code
tried (coarse 0 and 15 in both ranges). Its off capacitance moved the band down by about 30 MHz.

Start-up margin below its budget
--------------------------------

The first circuit's rest gm was 1.31 times critical in the high range at slow_cold, with a
worst near-band growth time constant of 6.7 ns. With gb grounded the gate tank keeps its
full Q, and the same bias would have been near twice critical. The replica then grew to four
M1 fingers at the old RR, which halved M1's current density, and the high range fell back to
near critical (28 mS against about 26 mS, tau 17 ns at slow_cold). RR is now 34 um of rppd,
which holds M1 at 7.2 uA/um (3.6 mA at typical) and gives a worst near-band tau of 3.9 ns at
slow_cold.

Gate swing after grounding gb
-----------------------------

Grounding gb with 100 pF and cutting the drain load from about 34 to 22 ohm raised the gate
swing to 0.8 V at fast_hot, and the gate-drain peak to 1.38 V against the specification's
1.2 V. The gate tank's Q rose from about 7.9 (10 pF at gb in series with Lg) to 10, and M1's
fundamental current rose by half, so T1's transimpedance turned it into a larger gate swing.
k1 was lowered to 0.45 (C2 from 3.0 to 2.4 pF to keep the source tank near the third
harmonic), the replica current raised to restore the start-up margin, and the high-range load
set near 26 ohm. The gate-drain peak at fast_hot went from 1.38 V (k1 0.6) to 1.27 V (0.5) and
1.18 V (0.45 with a 24 ohm load).

Inverter node pulled by the hold switch
---------------------------------------

The wider hold NMOS couples the gate swing into its own gate through its overlap
capacitance. With a 1 um pull-down, enb swung by +/-0.2 V at fast_hot, which put 1.5 V across
the inverter's devices. The pull-down is now 8 um and enb carries 2 pF, so it moves by 15 mV.

Hold NMOS at the higher tank Q
------------------------------

With the grounded gb and the stronger bias, the 40 um hold NMOS left 0.93 mS of held
conductance in the high range at slow_cold, where its gate drive is vddl less gb (about
0.5 V). 120 um gives 1.8 mS and more, at about 60 fF more gate capacitance.

Hold PMOS over its stress bound
-------------------------------

The hold PMOS took its gate from en, so with the oscillator running it saw vddl (1.32 V at
fast_hot) against a gate node that dips below vss, 1.47 V in the first circuit. Its gate now
comes from en through a divider of rhigh (RH1 over RH2, 0.8 of vddl), which turns it off with
its gate 1.03 V above the gate node's trough at fast_hot and still above the gate node's
crest. The NMOS half keeps its own inverter from vddl. In a 150 ns high-range run at
fast_hot every terminal pair of both hold devices stays within 1.03 V, and the inverter's
devices see vddl plus the 15 mV that enb moves.

Low range after the T2 retune
-----------------------------

The retuned T2 gave the low range about 30 ohm with 2.0 pF of fixed Co, and -8.9 dBm at
typical from the 2.5 mA tail. Cutting the fixed Co to 1.3 pF brought it to -9.8 dBm, but with
the four-finger replica drawing more from vref the efficiency fell to 6.99%. The fixed Co is
now 1.75 pF (-9.5 dBm, 7.5% at typical in a single long run), and the switched part 0.85 pF,
so that the high range keeps 2.6 pF.

Notch depth limited by the winding loss
---------------------------------------

With Q = 10 windings the zero of T2 with Cz is shallow: the drain-to-antenna transimpedance
at 2f0 bottoms out near 0.45 ohm against about 14 ohm at f0, flat within +/-3% of the zero.
Moving Cz by +/-3% moved HD2 by about 0.7 dB at slow_cold and fast_hot (Cz 0.917, 0.895 and
0.87 pF gave -41.5, -42.1 and -42.8 dBc at slow_cold and -44.0, -43.4 and -42.7 dBc at
fast_hot). Switching part of Cz with the coarse code would track the cap corner, but it can
gain about 1 dB at most, so Cz is one fixed 0.87 pF, with its zero 2.5% above 2f0 at typical.

Drain tank at resonance
-----------------------

The low range's efficiency at fast_hot stayed near 5.6% at -10.5 dBm after the tail reference
was built, against 7% at typical. A nodal solve of T2 showed why: with CD of 4.25 pF the drain
sits on the rising side of the drain tank's resonance, so the low range's drain load moves from
about 22 ohm (cap_cmim 10% low) to 35 ohm (10% high), 4 dB of output per mA squared. CD of
5.0 pF puts the drain near the resonance's flat top and gave -8.3 dBm and 8.5% at fast_hot, with
the gate-drain peak down from 1.19 to 1.06 V. It also made the drain capacitive at slow_cold,
and M1's gate-drain overlap then loaded the gate tank, so the low range at slow_cold was still
growing at 150 ns (carrier bench, -27 dBm in its window). CD is now 4.6 pF, with the switched Co
raised to 3.0 pF in the high range, and the tail set resistor RM cut from 178 to 155 um. The
carrier bench then gave -10.3 dBm and 7.5% at slow_cold and -8.4 dBm and 8.0% at fast_hot.

MIM capacitors over the kit's largest size
------------------------------------------

The decoupling and filter capacitors were drawn in the schematic as 81.6 to 135 um squares. The
kit's DRC allows at most 5625 um2 per MIM (MIM.g), which no netlist check sees. They are now
units of 73 um (vdd, gb) and 57.7 um (gb filter, tail bypass).

Control nodes at the logic rail
-------------------------------

At fast_hot vddl is 1.32 V, exactly the thin-oxide bound, so any carrier that couples onto a
logic node at the rail puts a device over it. The bank and range switch gates carry about 6 mV
through their overlap and the 500 ohm pin source, and enb dips 14 mV below vss through the hold
NMOS's overlap. Decoupling only shrinks the excess, because the DC level stays at the rail. It
stays listed until the logic nodes inside the core sit below vddl or are filtered to well under
a millivolt.

bias_en beside en
-----------------

The channel ran the bias_en and en tracks side by side, with 6.86 fF between them in the folded
extraction. bias_en is held only by the 500 ohm pin source, so en's 100 ps edge lifted it 39 mV
over vddl, and the bias inverter's NMOS (xbias.xmin) saw 1.359 V from gate to bulk at fast_hot.
The tracks now run vref, bias_en, vddl, en and range, so bias_en lies between two static nets,
and the extraction gives 0.17 fF from en to bias_en. bias_en then peaks at 1.3209 V at the edge
and carries +/-0.4 mV of carrier afterwards (run 2 in the table below). That is still 0.9 mV over
the bound, because its DC level is vddl itself. Only an input that sits below vddl inside the
core, for example a divider ahead of the inverter as for MHP, would clear it. This was not drawn.

Inverter outputs under vss
--------------------------

Both enable inverters pull their output to vss, and the carrier moves that output a little
either side of it. At fast_hot the en inverter's enb swung +/-14 mV through MH's overlap and the
bias inverter's enb +/-5 mV through the tracks beside it, so each inverter's off PMOS saw vddl
plus the trough (1.334 V at xosc.xmip, 1.325 V at xbias.xmip). The two earlier attempts, 2 pF on
enb and a pull-down of 8 um instead of 1 um (Inverter node pulled by the hold switch, above),
shrank the swing but could not end the dip, because the DC level stays at vss.

Each inverter's pull-down now returns to a floor about 30 mV over vss, set from vddl by rhigh
(130 kohm over 3.3 kohm, RE1 and RE2 in dcopa, RB1 and RB2 in gate_bias), so that enb's trough
stays above vss while its level stays far under gb. The en inverter's floor carries 5 pF (CL).
It takes CE's charge at en's edge, so enb falls to 0.76 V 0.5 ns after the edge (0.50 V
without the floor) and to 0.49 V after 1 ns, and MH lets go of the tank within 0.2 ns of its
former time. In the carrier bench's long runs at fast_hot the output reaches 90% of its final
amplitude 20 ns after the edge in the high range and 16 ns in the low range, against 21 and
17 ns in run 0 (1 ns steps, run 2 in the table below). With en low, MIP holds enb at vddl and
the floor is not in MH's path, so the held conductance does not change. The floors draw about
10 uA each from vddl, about 26 uW at fast_hot, which pdc counts.

At slow_cold the nominal deck of the start-up bench was run on its own (ngspice on one thread,
then ``python3 -m benches.post startup``, outside signoff, no mismatch samples). It gave t90
44.6 ns against 54.3 ns in run 0, and t90 from the noise level 64.7 ns against 64.6 ns, with the
growth tau 6.79 ns against 6.78 ns. The gain in t90 comes from a larger kick at the edge (the
output swings 1.1 mV 4 to 6 ns after en, against 0.27 mV), most likely because enb now falls in
two steps while CE's charge moves onto CL. The start-up from noise, which must not rest on that kick, is unchanged.

The first version fed each floor from its inverter's own input, so that it drew nothing while
disabled. en's edge kicks enb 1.7 mV over vddl through the inverter's own overlap while that
floor is still at vss, and the pull-down then saw 1.321 V from drain to source (xosc.xmin, run
1). Run 0 had the same kick, hidden behind the larger figures. Fed from vddl, the floor is up
before the edge.

Carrier bench runs (``signoff sim signoff/intank.toml carrier``), extracted layout of each
version. The device named is the worst of both ranges:

===============  ==================  ==================  ==================  ==================
Run, fast_hot    stress_vgs (V)      stress_vgd (V)      stress_vds (V)      stress_vgb (V)
===============  ==================  ==================  ==================  ==================
0, before        1.357 xbias.xmin    1.357 xbias.xmin    1.334 xosc.xmip     1.359 xbias.xmin
1, floors fed    1.328 xfine.xs0     1.346 xfine.xs0     1.321 xosc.xmin     1.338 xcoarse.xs1
   from inputs
2, floors fed    1.328 xfine.xs0     1.346 xfine.xs0     1.301 xosc.xmip     1.338 xcoarse.xs1
   from vddl
===============  ==================  ==================  ==================  ==================

Run 0 is the sign-off run of the tree before these changes, and runs 1 and 2 went to
build/signoff/stress_fast_hot. At typical the same version as run 2 gave 1.208, 1.208, 1.180 and
1.218 V (build/signoff/stress_typical), against 1.234, 1.234, 1.210 and 1.236 V in run 0. In run 2
the other carrier rows moved little against run 0: pout_high 1.805 dBm (1.806), pout_low
-8.60 dBm (-8.63), efficiency_low 7.28% (7.37%), vgd_peak 1.195 V (1.197) and pdc_high 5.27 mW
(5.23). At typical efficiency_low went from 9.73% to 9.62%. The smallsignal bench on the same
extraction gave tank_hold 62.29 mS at fast_hot and 2.420 mS at slow_cold (62.23 and 2.420 mS in
run 0), and startup_growth 3.36 and 12.02 ns (3.38 and 12.01 ns).

Bank switch gates over vddl
---------------------------

With both fixes the stress rows at fast_hot are set by the bank switches in the high range
(run 2). coarse1's gate swings +/-17 mV at the carrier, so S1 sees 1.338 V from gate to bulk.
The extraction puts 56 fF between the coarse1 and coarse2 tracks, and coarse2's off switch S2
swings its own pin +/-54 mV through its drain overlap, which would account for most of it. fine0's single 0.67 um finger lets its drain swing from -79 to +99 mV
while on, so its gate-drain pair reaches 1.396 V, and the allowance for a conducting switch's
own drop takes off only 50 mV of that (1.346 V). Closing these rows needs the bank gates below vddl inside the core, or vss shields
between the control tracks and wider fine switches, which moves the banks' capacitance and the
tuning. Neither was attempted here.

Bank switch gates under vddl
----------------------------

We first ran the carrier bench again on the tree as it stood (build/signoff/stress2_base_fast_hot,
extracted layout). Its search ended at high 11/0 and low 12/9, so fine0 was off in the high range,
and it gave 1.325, 1.325, 1.301 and 1.338 V for stress_vgs, stress_vgd, stress_vds and stress_vgb
at fast_hot. Below the worst device, ten more were over the bound. Every device gated from range
(SL, PN, SC and ST) saw 1.325 V, because range carries +/-5 mV of carrier, S0 and S3 saw 1.327 and
1.334 V, the bias inverter's NMOS 1.321 V, and MH 1.322 V from gate to bulk, because en's edge
kicks enb 1.7 mV over vddl while MIP holds it there. A gate whose DC level is vddl itself goes over
with whatever couples onto it, so decoupling or shields can shrink the excess but never end it.

Every control pin now reaches its gates through a divider, a series rhigh and two 60 um rhigh
segments (about 0.35 Mohm) to vss, so each line's high level sits under vddl and the series resistor
filters what the long pin tracks pick up. The bank bits' dividers are in coarse_bank and fine_bank,
and those of range, bias_en and en in the core (ip/intank_core.spice). en uses the hold PMOS's
own gate divider as its shunt, with RH1 cut from 7.5 to 6.2 um so that MHP's gate stays at 0.8 of
vddl. The en inverter's pull-up (MIP, source and n-well) and the floor's divider now hang from a
ceiling 3.3 kohm (RE0) under vddl, which puts the ceiling about 30 mV under vddl on the floor's own
10 uA, so en's edge cannot lift enb over vddl. fine0 has two fingers instead of one.

We tried the dividers first in scratch decks, the folded extraction of the earlier drawing with the
dividers added to its netlist, run as the carrier bench's two long decks at fast_hot (high 11/1, so
that fine0 is on, and low 12/9) with ngspice on one thread outside signoff:

=====================================================  ==========  ==========  ==========  =================
Scratch run, fast_hot                                  stress_vgs  stress_vgd  stress_vds  stress_vgb
=====================================================  ==========  ==========  ==========  =================
A, 3.3 kohm and 0.35 Mohm on every pin, 8 um (bank)    1.320       1.320       1.301       1.324 xosc.xmh
and 5 um cap_cmim on each line, fine0 two fingers
B, A with the ceiling                                  1.310       1.310       1.294       1.312 xcoarse.xs3
C, B without the capacitors                            1.310       1.310       1.294       1.315 xcoarse.xs3
=====================================================  ==========  ==========  ==========  =================

Without the capacitors an off bank gate swings more through its own drain overlap (coarse2 +/-165
mV against +/-70 mV in B), but it stays far under threshold and the carrier moved by 0.35 MHz. The
bank rows have no room for cap_cmim near the switches, because the units' drops fill Metal5 there,
so C was drawn, with each divider in the device row just ahead of the devices it drives.

The first drawn version (run 3, extracted layout, in build/signoff/stress2_fast_hot until run 4
replaced it) still missed by 1 and 3.5 mV. Its search ended at high 10/10, where fine1 and fine3
are on, and a fine switch that is on carries its drain's swing (-77 to +94 mV) onto its own gate
through the channel, which the divided node holds less firmly than the 500 ohm pin did. fine3's gate
swung 1.289 to 1.323 V. The bank lines' series resistors went from 1 to 2 um (about 6.2 kohm),
which holds their high level 25 mV under the pin (run 4). range and bias_en keep 1 um and 14 mV.
Runs 3 and 4 had the bank dividers in the core netlist, which the paragraph after the table
explains. The final version has the same drawing and the same extracted circuit.

==========================  ==================  ==================  ==================  ==================
Carrier bench, fast_hot     stress_vgs (V)      stress_vgd (V)      stress_vds (V)      stress_vgb (V)
==========================  ==================  ==================  ==================  ==================
Rerun of the tree before    1.325 xbias.xpn     1.325 xbias.xpn     1.301 xosc.xmip     1.338 xcoarse.xs1
3, 1 um series everywhere   1.312               1.321 xfine.xs1     1.294               1.323 xfine.xs3
4, 2 um on the bank lines   1.309 xbias.xsl     1.309 xfine.xs1     1.294 xbias.xmip    1.313 xfine.xs3
==========================  ==================  ==================  ==================  ==================

Run 4 went to build/signoff/stress2_fast_hot as well (high 10/10, low 12/8), and the final version,
with the bank dividers in the bank cells, gave the same figures there to the last digit. fine1, which has the
same width per unit as fine0 had, reached 1.3095 V gate to drain with the 25 mV drop alone, so
fine0's second finger is not what closes the rows. It stays because it is what the tuning run below
checked. The other carrier rows of run 4 against the rerun: pout_high 1.745 dBm (1.817), pout_low
-8.61 dBm (-8.60), efficiency_low 7.285% (7.284%), vgd_peak 1.167 V (1.198), pdc_high 5.260 mW
(5.264) and hd2 -52.0 dBc (-51.6), each at its own run's code. From the resistor values a divider
draws about 3.7 uA at fast_hot while its pin is high, and the ceiling runs on the floor's current.

The bank dividers were first drawn in the core netlist, and the tuning bench at fast_hot on that
version stopped in its model check. The model's bank runs take each bank out of the flat extraction
by its cell's net names, so they found the switch gates outside the bank and tied them to vss, and
the model's carrier came out near 2.75 GHz at every code. Its transients had already given the band
(high 2.3168 to 2.7356 GHz with a least overlap of 23.4 MHz, low 2.3610 to 2.7142 GHz with 19.3
MHz). The dividers then moved into the bank cells, which gives the same drawing and the same
extracted circuit with the bank's own net names.

The tuning bench at fast_hot on the final version (build/signoff/stress2_tuning, extracted layout)
gave the same band from its transients, high 2.3168 to 2.7356 GHz and low 2.3610 to 2.7142 GHz with
least overlaps of 23.4 and 19.3 MHz, and the model now follows the codes (high 9/16 at 2.4517 GHz
against 2.4524 GHz on transistors). The bench still exited with "high range has no settled
transient to compare output power with", so band_low, band_high and band_overlap read as not
measured there. Every segment of its stepped runs had settled, but the model check judges a given
run settled only when the stretch from settled_start to the segment's end is at least its 6 ns read
window, and settled_start returns the window's first sample, which lies just after the window's
start (5.99997 ns for the first segment of tune_high_f16_c0). This comes from the model check in
benches/model_blocks.py and does not depend on the dividers, but the tuning bench at fast_hot was
not run on the tree before them to show it there.

The carrier bench at typical on the final version (build/signoff/stress2_typical, extracted layout)
gave 1.199, 1.199, 1.177 and 1.205 V for the four stress rows, against 1.208, 1.208, 1.180 and
1.218 V in run 2 of Inverter outputs under vss, with pout_high 0.871 dBm, pout_low -8.22 dBm,
efficiency_low 9.63%, pdc_high 4.44 mW, hd2 -56.8 dBc and vgd_peak 0.859 V.

The smallsignal, start-up, pushing and system benches were not run on this version, and nothing was
run at slow_cold. Two effects there are still to be measured. MH's gate now rests at the ceiling
with en low, about 27 mV under vddl at slow_cold, which lowers the held conductance (tank_hold),
and a bank switch that is on has 25 mV less gate drive.

``signoff run signoff/intank_core.toml`` on the final drawing ended SIGNOFF PASS (DRC, LVS, the
crossed-bits fault caught by LVS, core_tail 2.822, 2.607 and 3.076 mA as before). The core is now
413,007 um2, because the dividers lengthen the device row. The hold-switch fault's patch
(tests/faults/hold_switch_inverted.patch) now crosses MH's gate and RH1's head over the divided en
net, so that it still applies to the drawing and the schematic.

Each resistor body that the extraction leaves floating has 1e15 ohm to ground, and with 35 more of
them every transient took three times the CPU time for the same number of steps and iterations
(a 4 ns deck on the folded extraction, 7.9 s against 2.7 s). With pivtol at 1e-20 the same deck
took 3.0 s, and its gate and out waveforms agreed with the default's within 1 nV, so
signoff/intank.toml now passes that option to every deck.

Sequencer port hold left unchecked
----------------------------------

The flow's SDC gave each port one delay, a fifth of the period, which OpenSTA takes as both the
maximum and the minimum. Hold on the port paths was then judged against 6.25 ns of outside delay
and could not fail. Timed again with a minimum of 0 from the ideal clock edge, the routed block
of that flow had -0.17 ns at the slow Liberty corner and -0.07 ns at the fast one, from
coarse_word and fine_word to their registers. Their clock latency and hold time required the
input to stay until 0.28 ns after the ideal edge at slow, and the input path took 0.10 ns. The
run script hid a missing slack line too. Its check ran inside a command substitution passed to
another function, so it ended only the subshell, and the script printed an empty hold figure and
exited 0.

The sequencer's inputs come from registers of the chip's 32 MHz domain on the same clock tree,
so the SDC now counts port delays from the mean clock arrival at our registers (at_mean_arrival),
with minimums of 0 because we credit the outside registers no clock-to-Q.
That reference exists only once the tree is built, so the stock repair after clock-tree
synthesis is skipped and benches/flow/post_cts.tcl sources the SDC again before its own repair.
It put 11 delay cells on the input ports. The report reads the committed SDC on the routed block
and prints setup and hold at each Liberty corner, and benches/flow/figures.py fails on any
missing or garbled line before it prints a figure (tests/test_flow.py).

In `signoff sim signoff/intank.toml flow` the worst hold is 0.39 ns at slow_1p08V_125C and
0.15 ns at fast_1p32V_m40C, in both cases on reset_n's removal check, and the worst port hold is
the same. Counted from the ideal clock edge instead, the same block still holds with 0.11 and
0.03 ns.

Drawn core not fit for the carrier
----------------------------------

The first drawing of the core passed DRC and LVS, but its extraction carries 423 fF of wiring at
the gate against the 100 fF estimate, because the gate, gb, source, drain and out nets run as
tracks 1 to 2 um wide along a channel about 500 um long to the capacitor row and the banks. On
the folded extraction at typical the band fell from 2.24 to 2.64 GHz to 2.12 to 2.43 GHz. The vdd
and gb decoupling arrays sit 395 and 175 um from their pins (0.46 and 0.20 nH by the strap
formula), and CD reaches vdd through a 1 um Metal4 track of about 290 um. With those straps in
ip/intank.spice the band fell to 1.90 to 2.27 GHz and the high range started only from coarse 10
down. The fix is a floorplan with the decoupling, CD, CZ, Co and C2 at the transformer pins and
the coarse bank at M1's gate (doc/layout.rst). signoff/intank.toml keeps the schematic until then.

No margin for the straps
------------------------

The drawn bars from M1 and the tail switch to their pins add 0.08 nH at the gate, source and drain
and 0.18 nH at the tail. With only those four in the IP netlist, the schematic's high range no
longer starts at slow_cold (smallsignal at slow_cold, growth tau infinite), and the tail strap
alone gives 22.7 ns against the 20 ns row. The loop was tuned with ideal wiring, and k1 was lowered
to 0.45 for the gate-drain peak at fast_hot, which left no gain for series inductance in the
source loop. Raising k1 to 0.55 restores a 9.4 ns growth but puts hd2_notch_edges at -26.8 dB,
and k1 of 0.50 or Ls of 0.27 nH does not restore the start. The loop is retuned with the straps
in ip/intank.spice, together with the redrawn floorplan.

Retune for the drawn straps
---------------------------

With the redrawn floorplan, the straps go into ip/intank.spice with their drawn lengths (doc/layout.rst),
and the loop had to be tuned again for about 0.35 nH of series wiring in the gate and source
loop. We raised k1 from 0.45 to 0.51 and lowered Lg from 2 to 1.56 nH, set the fixed gate
capacitor CG to 14.1 um and the fine unit to 2.2 um to bring the band back over 2.40 to
2.4835 GHz, and put C2 on
its own pin (source_tank) with its own strap to T1's source terminal, so that the source tank's
current does not share M1's source bar. The drain and out straps (0.07 and 0.10 nH) then stopped
the low range's start at slow_cold, and T2 went from 0.6 and 1.0 nH with k2 = 0.5 to 0.53 and
0.9 nH with k2 = 0.56, with C2 and Cz re-centred after it. These steps were judged with the
smallsignal and carrier benches at typical and slow_cold on the folded extraction.

Low range starved at slow_cold
------------------------------

The first carrier runs on the extraction with the straps met every high-range row, but the low
range gave -14.1 dBm and 3.2 % at slow_cold, -10.4 dBm and 6.1 % at typical (carrier bench, extracted
layout). Its gate swung only 70 mV at slow_cold and 120 mV at typical, so M1 never reached the
tail's current limit and the amplitude settled wherever the loop gain fell to one. A small-signal
run with M1's vgs held at zero showed why: the drain-to-out transimpedance was 28 to 29 ohm at
every corner, but with 2.18 pF of fixed Co the drain network resonated below 2.44 GHz at slow_cold
and looked capacitive there (-14 degrees), which through M1's gate-drain capacitance loads the
gate. We cut the fixed Co (CF) from 38.1 to 26.5 um and put the difference into the switched part
(CS, 23.4 to 36 um), widened the Co switch SC from 100 to 200 um so that CS's larger current does
not lower the high range's output Q, and shortened RM from 155 to 150 um for 3 % more tail
current. The low range then gave -9.75 dBm and 8.4 % at slow_cold and -8.62 dBm and 7.4 % at
fast_hot, but vgd_peak at fast_hot rose from 1.164 to 1.205 V. A scratch sweep of CS at fast_hot
(36, 38 and 40 um gave 1.205, 1.223 and 1.238 V; 33 and 30 um gave 1.188 and 1.194 V) set CS to 33 um,
so the high range now has 2.7 pF of Co. The last carrier runs before the sign-off run gave
-8.25 dBm and 9.7 % at typical, -9.73 dBm and 8.4 % at slow_cold and -8.63 dBm and 7.4 % at
fast_hot, with vgd_peak 1.197 V at fast_hot (carrier bench, extracted layout). The low range is
now within 0.25 dB of its -8 dBm limit at typical, and its efficiency within 0.4 % of 7 % at
fast_hot.

Held notch after the Co split
-----------------------------

With less Co, the held notch at the band's lower edge read -29.4 dB at fast_hot
(hd2_notch_edges, smallsignal bench on the extraction), while the upper edge at slow_cold read
-31.3 dB. The zero sits above 5 GHz at fast_hot and at 4.79 GHz at slow_cold, because the cap
corners move it by about 5 % either way, and the notch is too narrow to cover 4.80 to 4.97 GHz
over that spread. A scratch sweep of Cz on the held transfer deck gave, for 20.7, 21.2 and 21.7 um,
-29.4, -30.7 and -32.1 dB at fast_hot and -31.3, -30.0 and -28.8 dB at slow_cold, so Cz is now
21.0 um, which puts both corners near -30.3 dB. The switched part of Cz that the architecture
allows was not built.

Carrier search that ran out of codes
------------------------------------

At fast_hot the large-signal carrier lies up to 100 MHz above the gate admittance's resonance, and
a coarse step in large signal is not the number of fine steps that the admittance runs give. The
carrier bench's three transients then ended 5 to 8 MHz from 2.44 GHz and the bench stopped. It now
steps by the secant through the two transients nearest the target, keeps the coarse code where
the fine span reaches, runs at most six transients and takes the nearest code it ran. Each
transient is read over its last 20 ns, because the low range at slow_cold still pulls its carrier
up by several MHz while its amplitude settles near 90 ns.

Drawing slips that LVS catches
------------------------------

The layout fault was first meant to be a bank bit swapped at its switch or a tail reference
segment drawn short, caught by a row. ``make all`` runs signoff extract, which checks LVS and
writes no netlist for a drawing that differs from its schematic, so such a slip stops the build
before any row runs, which is no catch. A slip that LVS passes changes only wiring capacitance,
and the largest we found, the n0 and n3 tracks' widths crossed, moved the least room of the fine
span over a coarse step by 1 fF of the 11.7 fF it has at fast_hot (a scratch deck on the folded
extraction), which no row with a bound from the band can see. The layout fault is therefore a
crossed coarse weight in the drawing (tests/faults/coarse_bits_crossed.patch), which
signoff/intank_core.toml's LVS must refuse. The two schematic faults of signoff/intank.toml
(the hold switch's control inverted and the vdd decoupling on gb) are drawn in the core as well,
so that the faulty copy still passes LVS and its extraction carries the slip to the start-up and
spur rows.

Model tables uneven on the extraction
-------------------------------------

On the extraction the model's check stopped the tuning bench: at typical the high range's loop
gain at code 0/0 was still 1.57 at the top of the driven run's tables (0.8 V), and the Gm
iteration failed near the tables' top at other codes. Raising the drive to 1.1 V in the high
range and 0.6 V in the low left the loop gain uneven in amplitude (at slow_cold, high 1/0 rose from
1.71 to 2.39 and fell to 1.88 between 0.47 and 0.62 V), and 16 of 96 codes found no steady state.
The drive is back at 0.8 and 0.44 V, a damped iteration takes over where the Gm secant fails, and
a model that finds no steady state now leaves its own figures unprinted, so that the tuning
bench's band figures still stand and model_frequency reads as not measured.

Spur read while the bias settles
--------------------------------

The first transistor run with 2 mVpp at 2 MHz on vdd (1.2 us, high range at 5/14, typical) read
-44.3 dBc on the lower sideband and -47.7 dBc on the upper, 6 dB above the model's spur. The same
run without the ripple read -50.7 and -51.1 dBc on its own, because the gate bias still settles
during the run and the carrier's drift leaks into the 2 MHz bins. At fast_hot the drift alone gives
-39 dBc, and the ripple run read alone -35.8 dBc, over the specification's -36. The ripple bench
now fits the sideband phasors of both runs at equal times and takes their difference, which gives
-49.9 dBc on the lower sideband at typical and -44.9 dBc at fast_hot, against the model's -50.7 and
-44.5 (doc/ripple.rst).

Model check that ran settled codes again
----------------------------------------

At slow_cold the model check ran 16 of its 32 codes again to 200 ns. It judged a run by its gate
amplitude across the whole 25 ns window, and the high range's codes reach their amplitude 40 to 55
ns after the enable at 2 ns, inside that window. Read from where it had settled, each 60 ns run of
high 3 to 9 and low 1 and 2 gave the carrier of its 200 ns run within 0.3 MHz. The check now reads
a run from where its amplitude has stayed within 2% of its final value for at least 10 ns, runs
again to 100 ns only what has not settled, and reads the tuning bench's own runs wherever they
hold the code (doc/model.rst).

Gm folded along vds/vgs at large swing
--------------------------------------

On the extraction the high range settles with 0.76 to 0.85 V of gate swing at code 0/0 (tuning
runs of the last ``.ci/run``), above the 0.73 V top of the driven run's tables. The 1.1 V drive
tried before (Model tables uneven on the extraction) reached that far, but the model took Gm as a
quadratic in vds/vgs through the three anchors, and at large swing that curve folds. Two anchors
then reach nearly the same vds/vgs while the source takes a different share of the gate swing,
so their vgs and their Gm differ. In the driven run to 1.1 V at slow_cold on the extraction, at
0.78 V of gate swing, the anchors at 2.42 and 2.72 GHz read vds/vgs of -0.81 and -0.84, vs/vg of
0.29 and 0.36, and Gm of 19.9 and 24.8 mS. Through such points the model's Gm at high 1/0 turned
by 17 degrees between 0.52 and 0.58 V, which is the uneven loop gain of the earlier note.

Gm now goes through the anchors as a quadratic in frequency, like the charge terms, and the high
range's drive runs to 1.1 V, which gives tables up to 0.99 to 1.01 V. The low range stays at
0.44 V, because its tail current holds it under 0.3 V. A code whose loop gain at the smallest
amplitude is below 1 no longer looks at the tables' top, which at slow_cold had put the loop phase
zero of low 0/0 outside the anchors' window. With parameter files that parameters() built from
the corner headers and the extracted core of that CI run (header.spice and cells.spice of its
tuning folders), the model finds its steady state at every coarse code of both ranges at fine 0,
16 and 31 at all three corners. The loop gain of high 0/0 at the tables' top is 0.73 at typical,
0.70 at slow_cold and 0.71 at fast_hot.

The table gives the model less the transistors in MHz, the model taken to the 4 ps Gear step, at
the code that differs most. The first column is against the CI run's tuning.json, which reads
each run's last 25 ns, over the codes whose run had settled by 60 ns. The second reads the settled
stretch by the model check's rule, and at typical it adds 100 ns runs of the seven codes that were
still growing at 60 ns (high 2/31 to 7/31 and low 0/0).

=========== ======= ====================== ===========================
Corner      Range   Against tuning.json    Settled stretch
=========== ======= ====================== ===========================
typical     high    +14.09 (8/31)          -5.79 (7/31)
typical     low     -11.66 (1/0)           -22.70 (0/0)
fast_hot    high    +6.82 (0/0)            +6.82 (0/0)
fast_hot    low     -3.16 (0/0)            -3.16 (0/0)
=========== ======= ====================== ===========================

High 8/31 at typical grew until about 50 ns, so its 25 ns reading sits 18 MHz below its settled
carrier. Outside low 0/0 to 2/0 at typical the model stays within 5.8 MHz at typical and 6.8 MHz
at fast_hot (high 0/0, with a gate swing of 0.785 V against the transistors' 0.760 V). Low 0/0 at
typical settles at 0.078 V on transistors and 0.038 V in the model, the start-up weakness of The
model against transistors, Carrier and output power at the three corners. The tuning bench
itself was not run with these files, so the model check's own fine-16 runs of the coarse codes
that the tuning runs miss are not in the table, and slow_cold, whose high-range runs had not
finished starting, was solved but not compared.

Tuning runs read before they had settled
----------------------------------------

The tuning bench ran each code from the en edge for 60 ns and read its last 25 ns. On the
extraction some codes had not finished starting by then. Low 0/0 at typical read 2.6291 GHz,
while a 200 ns run of the same deck settles at 2.6416 GHz from 70 ns on, and at slow_cold the
high range's search runs at 6/13 moved from 2.395 to 2.440 GHz between 50 and 110 ns as the
oscillation grew (carrier and tuning benches of the last ``.ci/run``). The band rows at slow_cold
therefore partly read small-signal carriers.

The benches that measure a steady carrier now start it with a kick instead of the en edge, and
the tuning bench steps one run through several codes (Kicked and stepped runs, below). Low 0/0 at
typical then reads 2.6416 GHz, the 200 ns run's figure.

Kick into the gate bias
-----------------------

The first kick was a 100 ps current pulse from ground into the gate. At slow_cold (high 6/13)
it settled the amplitude within 10 ns, but at 2.4381, 2.4360 and 2.4320 GHz for 5, 10 and 20 mA,
against 2.4402 GHz from a 150 ns run started by en. The pulse leaves its charge on the gate bias,
which drains away through gb's filter over tens of ns. A pulse of 10 mA for 100 ps from gb to the
gate, across T1's secondary, leaves no net charge, and reads 2.4401 GHz from 10 ns after it
(scratch runs from the carrier bench's decks of the last ``.ci/run``).

Kicked and stepped runs
-----------------------

With the kick from gb to the gate and en high from the operating point, a run reads its carrier
within 0.2 MHz of a 150 ns run started by en from about 15 ns on, in both ranges at all three
corners (search codes of the carrier bench, extracted layout). The carrier search therefore runs
30 ns and reads its last 12 ns, and the pushing bench steps vdd at 30 ns instead of 80 ns.

The tuning bench holds each code for 14 ns of one kicked run and reads the segment's last 5 ns,
so each code costs 14 ns instead of 60. After a step of one coarse code the carrier lies within
0.3 MHz of its settled value 8 to 9 ns later, except across coarse 7 to 8, where every coarse bit
switches and the amplitude takes a few ns longer, so no run crosses that step. At typical the
stepped runs gave 2.60248 and 2.39565 GHz at high 2/16 and 9/16 against 2.60230 and 2.39524 GHz
from fresh kicked runs, and 2.50502 and 2.35676 GHz at low 5/16 and 12/16 against 2.50502 and
2.35685 GHz. The bench first runs every coarse code at fine 16, places the band from those
carriers and the gate admittance's fine span, then runs the fine ends of the codes that reach the
band until a code wholly above and one wholly below close it. A code counts as reached where its
segment holds a steady amplitude and the gate admittance at rest has a negative conductance, so
that the kick cannot stand in for a start. The start itself stays with the startup rows and the
system bench, which run from en, and the carrier bench's long runs still start from en, because
the stress rows must see that edge.

With 16 ns segments read over their last 6 ns, at typical, the stepped bench gave the same band
as the 60 ns runs within their accuracy (2.2880 against 2.2876 GHz at the bottom, overlap 15.7
against 15.9 MHz) except at the top codes of the low range, which the 60 ns runs had read
unsettled. Its runs cost 16.5 CPU-minutes at typical against 28.2 for the 60 ns runs, which had
not yet run the model check's own transients. The segments were then cut to 14 ns.

Pushing from the bank's off nodes
---------------------------------

The bank switches' off nodes are biased to vdd through 200 kohm, so we suspected that their
junction capacitance carries vdd into the carrier. In a scratch copy of the extracted core with
those eleven resistors returned to an ideal 0.5 V source, the pushing runs at typical (7/24, kicked)
gave 56.65 MHz/V against 57.47 with the resistors at vdd. The off nodes are not the cause, and
the design is unchanged. Returning them to gb instead is no option, because the switches that are
on then load gb through the resistors: gb fell to 0.35 V in the same scratch run.

Pushing at fast_hot with 0.45 V
-------------------------------

Fast transistors at the supply's low end give the largest pushing, so the pushing bench now also
runs at fast_hot with vdd at 0.45 V and vddl at 1.08 V (rows pushing_hot_low and
supply_spur_hot_low). One ``signoff sim signoff/intank.toml pushing --samples 0`` on the extracted
layout of the widened fine switches gave the figures below. Carriers read about 3 MHz low at the
4 ps Gear step.

================================  =====  =========  ============  ===========
Corner                            Code   Carrier    Pushing       Spur (model)
================================  =====  =========  ============  ===========
typical                           8/15   2.4392     +42.0 MHz/V   -38.6 dBc
slow_cold                         6/17   2.4401     +18.9 MHz/V   -44.2 dBc
fast_hot                          11/9   2.4396     -8.8 MHz/V    -49.8 dBc
fast_hot, vdd 0.45 V, vddl 1.08   10/15  2.4409     +70.5 MHz/V   -34.4 dBc
================================  =====  =========  ============  ===========

The transistor ripple run at that crossing (``make ripple CASES=cross_ff_hot_low``, 10/15,
2.4409 GHz, 1.98 mVpp at the vdd pin) reads -35.8 and -34.2 dBc on the lower and upper
sidebands, against the model's -35.8 and -34.4 dBc, so the model's spur holds there and both
rows miss on their own merits. That make target writes doc/ripple.rst afresh from the cases it
runs, and the spur plot needs all three corners on one netlist, so the page keeps its earlier
record until every corner, the crossing included, is run again on the extraction.

We expected the drain's trough to reach further into triode as vdd falls. Scratch runs of the
pushing bench's three kicked runs on the same extraction, with M1's vdss and drain current saved,
do not bear that out. M1 is in triode in the trough at every point we ran (vds falls to 15 to
24 mV against a vdss of 0.33 to 0.43 V), for 35 to 38% of the cycle and 78 to 81% of its drain
current, and at the crossing by no more than at typical. At ff and 85 C at one code the pushing
changes sign between 0.45 and 0.55 V while the triode share stays at 0.37. The code hardly
matters (69.1 to 72.3 MHz/V from 12/0 to 8/31 at the same carrier). The spur is FM: at the crossing the FM sideband
alone is -35.1 dBc and the AM sideband alone -57.1 dBc.

=====================================  =======  ======  ======  ==========  =============  =====  =====
Scratch run (extracted layout)         Pushing  FM      AM      Triode      Drain current  Gate   Drain
                                       MHz/V    dBc     dBc     share       in triode      V      V
=====================================  =======  ======  ======  ==========  =============  =====  =====
typical, 8/15                          +42.0    -39.6   -57.9   0.35        0.79           0.61   0.36
slow_cold, 6/17 (no steps)                                      0.35        0.79           0.58   0.30
ff 85 C bcs, 0.45 V, 10/15             +70.5    -35.1   -57.1   0.37        0.78           0.50   0.31
ff 85 C bcs, 0.45 V, 12/0              +69.1    -35.3   -57.1   0.37        0.78           0.51   0.31
ff 85 C bcs, 0.45 V, 8/31              +72.3    -34.9   -57.0   0.37        0.78           0.50   0.31
ff 85 C bcs, 0.50 V, 10/15             +50.2    -38.0   -58.3   0.37        0.80           0.59   0.36
ff 85 C bcs, 0.55 V, 10/15             -6.1     -56.3   -59.7   0.37        0.79           0.67   0.40
0.45 V, 10/15, 150 ohm across out      +37.3    -40.6   -57.5   0.38        0.81           0.59   0.30
0.45 V, 10/15, Co 3.4 pF               +20.6    -45.8   -57.4   0.38        0.81           0.61   0.29
=====================================  =======  ======  ======  ==========  =============  =====  =====

Gate and Drain are the fundamental amplitudes. What moves the pushing is the drain's load. A
150 ohm resistor across the antenna halved it, and so did more Co, which leaves the drain less
inductive. By hand, T2 with CD, Cz, Co and the 50 ohm load (no wiring) gives the drain 21.0 +
j9.9 ohm, 17.4 + j9.7 ohm with the resistor and 18.6 + j3.4 ohm with Co at 3.4 pF. The
high-range carrier thus depends on vdd through the drain's load as M1 clips against it, and the
size of that term moves by about 80 MHz/V between ff at 0.45 V and ff at 0.55 V.

Attempt on a scratch copy of the extraction: the switched Co (CS in xschem/range_switch.sch)
from 1.64 to 2.34 pF (33 to 39.4 um), 3.4 pF of Co in the high range. It shifts every
corner's pushing down by 50 to 85 MHz/V, so the spread stays.

=================================  =====  =========  ===========  ==========  =======  ========
Corner, Co 3.4 pF                  Code   Carrier    Pushing      Spur        Pout     vgd peak
=================================  =====  =========  ===========  ==========  =======  ========
typical                            8/21   2.4369     -37.7 MHz/V  -39.5 dBc   1.11     1.112
slow_cold (no steps)               6/17   2.4540                              -0.54    1.136
fast_hot                           11/15  2.4422     -76.6 MHz/V  -33.9 dBc   1.92     1.225
fast_hot, vdd 0.45 V               10/21  2.4410     +30.0 MHz/V  -41.0 dBc   -0.43    0.907
=================================  =====  =========  ===========  ==========  =======  ========

It fails at fast_hot on pushing, spur and vgd_peak (over 1.2 V). A second attempt put CS at
1.99 pF (36.5 um, 3.0 pF of Co). At fast_hot (11/12, 2.4410 GHz) it gave -46.9 MHz/V, -37.9 dBc
and a vgd peak of 1.207 V, and at the crossing (10/18, 2.4380 GHz) +60.8 MHz/V and -35.6 dBc.
The spread between ff at 0.55 V and ff at 0.45 V stays near 80 to 110 MHz/V whatever Co is, wider
than the 100 MHz/V that +/-50 MHz/V allows, and vgd_peak at fast_hot leaves no room for more Co.
The design is unchanged. Neither attempt was run through the tuning, carrier, small-signal or
start-up benches, and slow_cold's pushing with more Co was not run.

A third attempt followed, after every bank's first divider had been moved 4 um clear of its gate
drop. On that extraction ``signoff sim signoff/intank.toml pushing --samples 0`` gives +42.1 MHz/V
at typical (8/15), +19.1 at slow_cold (6/17), -8.8 at fast_hot (11/9) and +70.7 MHz/V with -34.4 dBc
at the crossing (10/14, 2.4416 GHz, about 3 MHz low at the 4 ps Gear step). We first looked for what
bends the carrier against vdd. Scratch runs of the bench's kicked run without a step, at ff, 85 C
and bcs, 10/14, with vddl held at 1.08 V and vdd alone changed, gave the table below (extracted
layout).

=====  ==========  ===========  =====  =====  ============
vdd    Carrier     Slope to     Gate   Drain  M1 mean
V      GHz         next, MHz/V  V      V      current, mA
=====  ==========  ===========  =====  =====  ============
0.450  2.44159     +68.8        0.500  0.310  7.44
0.475  2.44331     +54.8        0.539  0.331  7.90
0.500  2.44468     +36.4        0.576  0.352  8.38
0.525  2.44559     +13.2        0.611  0.373  8.86
0.550  2.44592                  0.642  0.394  9.33
=====  ==========  ===========  =====  =====  ============

The gate amplitude and M1's mean current rise in proportion to vdd (1.5 V/V for the gate), and
the drain's amplitude stays at 0.61 of the gate's, so the high range is voltage-limited across
the whole supply range. gb reads 0.445 V at every point, so the bias is not the route. The slope
falls by about 18 MHz/V for every 25 mV, so the carrier is a concave function of the amplitude
that vdd sets, and the spread of the pushing is that curvature times the square of the
amplitude's slope against vdd. A loss resistor from gate to gb, meant to set the amplitude at a
fixed vdd, pulls the carrier by itself (4 kohm cut the gate amplitude by 0.06 V and the carrier by
11.2 MHz at 0.45 V and by 8.9 MHz at 0.55 V, and 500 ohm stopped the oscillation), so it gives
no clean figure of the carrier against amplitude. With the ten bank off-node resistors returned to
an ideal 0.45 V source, the pushing at the crossing reads +70.0 MHz/V against 70.7, so the off
nodes are not the cause there either.

The attempt aimed at the amplitude's slope. The high range's tail switch ST
(xschem/range_switch.sch, 1000 um in 200 fingers) was narrowed on scratch copies of the extraction,
with its fingers and junction areas scaled with it, so that its resistance degenerates M1's mean
current and the amplitude follows vdd less. Pushing runs are the bench's three kicked runs at a held
code, 10/14 (typical 8/15), so the carrier rises as ST narrows. The first row is the bench run above
and the others are scratch runs. Source is the DC drop from M1's source to vss.

=================  =====  ===========  ==========  ========  =======  =========  ======
ST                 vdd    Corner       Pushing     Spur      Pout     Carrier    Source
                   V                   MHz/V       dBc       dBm      GHz        mV
=================  =====  ===========  ==========  ========  =======  =========  ======
1000 um (built)    0.45   ff 85 C bcs  +70.7       -34.4     -0.51    2.4416     8
1000 um (built)    0.55   fast_hot     -6.3        -51.6     +1.84    2.4488     10
250 um             0.45   ff 85 C bcs  +60.5       -35.6     -1.87    2.4536     24
250 um             0.55   fast_hot     +38.8       -39.3     +0.69    2.4569     25
250 um             0.50   typical      +52.2       -36.8     -0.43    2.4454     23
125 um             0.45   ff 85 C bcs  +52.4       -36.7     -2.89    2.4687     42
125 um             0.55   fast_hot     +46.1       -38.0     -0.09    2.4707     45
125 um             0.50   typical      +53.3       -36.5     -1.96    2.4587     38
90 um              0.45   ff 85 C bcs  +47.4       -37.5     -3.94    2.4748     51
60 um              0.45   ff 85 C bcs  +36.9       -39.6     -6.92    2.4808     55
60 um              0.55   fast_hot     +38.9       -39.2     -2.42    2.4826     70
=================  =====  ===========  ==========  ========  =======  =========  ======

The spread between 0.45 and 0.55 V at ff shrinks from 77 to 22, 6 and 2 MHz/V as ST narrows, which
confirms the cause. The pushing does not fall with it, though. Once the amplitude is current-
limited, it settles near +37 to +53 MHz/V, and already at 250 um the typical pushing (+52.2 MHz/V at
8/15 against +42.1 built) misses the row that it holds today. Start-up and the output at slow_cold
go too. The tail's DC drop takes part of M1's rest bias, and ST's resistance now sits beside the
tail's RF bypass (CB) in the source loop. Scratch runs at slow_cold, 6/17, 150 ns from en, read over
the last 50 ns:

=================  =========  ================  ============================
ST                 Pout, dBm  Growth tau, ns    Note
=================  =========  ================  ============================
1000 um (built)    -0.05      7.4 (high 5/31)
250 um             -4.89      16.4 (high 6/31)
125 um             -21.6                        growing, -9.9 when kicked
90 um              -39.7                        not started
=================  =========  ================  ============================

The growth time constant is the high range's worst near the band, over every coarse code at fine 0,
16 and 31, from the gate admittance at rest. At 250 um it more than doubles, and the start-up rows
would not hold it, since their worst mismatch sample already took 90.2 ns from the noise level
against 100 ns (Start-up samples drawn again). The start-up bench itself was not run. The one width
that meets the crossing (90 um) thus fails pout_high and start-up at slow_cold, and both widths run
at typical (250 and 125 um) miss the pushing row there. The design is unchanged, and this is the
third recorded attempt on pushing_hot_low and supply_spur_hot_low. None of the widths was run
through the carrier, tuning, small-signal or start-up benches.

A bias whose gm falls as vdd rises was weighed and not tried. gb is the only bias that M1 sees in
the high range, and its ripple at 2 MHz may reach at most -30 dB of vdd's (gb_supply_rejection). At
the carrier's sensitivity of about 120 MHz/V to gb, that moves the pushing by about 4 MHz/V, far
short of the 80 MHz/V spread. Reaching M1 through the tail instead is the degeneration above.

Pushing by code
---------------

The pushing rows are read at the code that the bench's search finds for 2.44 GHz. Scratch runs of
the bench's own record (benches.pushing.record, three kicked runs at each code, each step against
a run without one) on the extraction with the widened fine switches and the divider gap gave, in
MHz/V, with carriers about 3 MHz low:

===========  ==========================  =====  =========  =======  ============
Corner       Code                        Code   Carrier    Pushing  Spur (model)
===========  ==========================  =====  =========  =======  ============
typical      the bench's 2.44 GHz code   8/15   2.4392     +42.1    -38.6 dBc
typical      2.44 GHz, fine 26           7/26   2.4401     +41.4    -38.7 dBc
typical      2.44 GHz, fine 3            9/3    2.4486     +41.0    -38.8 dBc
typical      lower band edge             10/8   2.4020     +44.3    -38.2 dBc
typical      upper band edge             5/31   2.4808     +35.9    -39.8 dBc
fast_hot     the bench's 2.44 GHz code   11/9   2.4395     -8.8     -49.8 dBc
fast_hot     2.44 GHz, fine 0            12/0   2.4366     -12.6    -47.6 dBc
fast_hot     2.44 GHz, fine 16           10/16  2.4391     -8.7     -49.8 dBc
fast_hot     lower band edge             13/7   2.4052     -14.0    -46.9 dBc
fast_hot     upper band edge             8/16   2.4830     -5.5     -52.4 dBc
===========  ==========================  =====  =========  =======  ============

The project ran no code but the bench's on the earlier drawing. With the wider switches the codes
for one carrier differ by at most 4 MHz/V at these two corners, and the band's lower edge
pushes harder than 2.44 GHz (44.3 against 42.1 MHz/V at typical). slow_cold was not run at other
codes than the bench's.

Decoupling fault read from gb's ripple
--------------------------------------

The decoupling fault (the vdd capacitor landing on gb) was caught by supply_spur, whose pushing
runs at three corners cost 33.5 CPU-minutes in the fault check alone. The fault's mechanism is
that vdd's ripple reaches gb, so the small-signal bench now gives that ratio at 2 MHz
(gb_supply_rejection, at most -30 dB, where gb's part of the spur stays near -60 dBc from the
carrier's sensitivity of about 120 MHz/V to gb). At typical on the extraction it reads -42.5 dB,
and -5.5 dB with the fault planted (smallsignal bench, signoff sim). The row costs one AC run,
and the fault check now runs the small-signal bench.

Start-up samples drawn again
----------------------------

The last ``.ci/run`` before the inverter floors (Inverter outputs under vss) missed
startup_mismatch and startup_noise in sample 3 of 8 at slow_cold: its high range at 8/0 had a
gate conductance of -0.26 mS against -0.60 mS nominal, a growth time constant of 15.4 ns, a t90 of
111.4 ns and a t90 from the noise level of 147.5 ns. The floors add devices to the core, and the
fixed seed then draws other samples. With them the worst sample (8) gives 9.48 ns, a t90 of
59.3 ns and a t90 from the noise level of 90.2 ns, and both rows are met (``signoff sim
signoff/intank.toml startup --corner slow_cold``, extracted layout). The nominal t90 fell from 54.3
to 44.6 ns, because en now throws about 1.1 mV into the tank against 0.27 mV, while the t90 from
the noise level stays at 64.7 ns. The design did not get faster to start, so a sample as weak as
the earlier draw's would still miss startup_noise. We did not move the replica or M1.

Gate loss at the low range's top codes
--------------------------------------

At typical on the extraction the model's low range lost its amplitude where the loop gain is
barely above one. At low 0/0 the transistors settle at 0.077 V of gate swing and 2.6415 GHz, and
the model settled at 0.039 V and 2.6186 GHz (model_parameters.json and model_check.json of one
tuning run). Three errors in the block runs added loss at small swing.

The driven run divided each charge current by jw times its branch voltage, but on the ramp the
branch's slope has the phasor (jw + a'/a) V. Every charge term therefore carried an imaginary part
of -C a' / (a w), which the model stamps as a conductance C a'/a. The low range's drive rose by
27 mV/ns, so at 0.04 V the gate's own terms added about 0.2 mS of loss, and the polynomial
carried part of it down to the 0.01 V windows. The terms are now the charge current divided by
the phasor of the branch's own slope, which leaves the capacitance on a ramp.

The bank deck drove each bank's pins through the fixture's 500 ohm alone, while in the core each
pin also carries 40 to 100 fF of wiring to vss and to the other pins. An off switch's gate overlap
returns through its pin, so the model's gate without M1 had 0.08 mS more loss at low 0/0 than an
AC run of the core with its banks in place (2.47 against 2.40 mS at 2.6 GHz), and 0.07 mS at high
0/0. The pins' wiring now goes into the bank's own subcircuit, and the two then agree within
0.01 mS at every code we checked (low 0/0, 0/16, 8/16 and 15/31, high 0/0 and 7/31).

The three anchors shared one run, and the ramp to 0.44 V lifted the low range's source by about
35 mV, which had not returned when the next anchor's hold began. M1 carried 2.70 to 2.75 mA there
against 2.80 mA at rest, and its Gm at 0.01 V read 1 to 2% low. Each anchor now has its own run
from the rest point. Within a ramp the bias lags too, and at 0.08 V M1's mean current ran 5% above
its rest value on the rise and 2.5% below it on the fall. The drive therefore falls back at the
rate it rose (17 ns each way), and the polynomial goes through the windows of both ramps.

The table gives the model less the transistors in MHz at the code that differs most in each
range, at typical on the extracted layout. The transistor carriers are those of model_check.json
in every row. The first row is that run's own model. The second keeps that run's driven run and
takes the banks and network from a parameters() run of this tree on header.spice and cells.spice
of the same tuning run, the third does the reverse, and the last is that parameters() run alone.

======================================== ================ ================
Parameters                               Low range        High range
======================================== ================ ================
As in model_parameters.json              -22.83 (0/0)     -6.09 (7/31)
Bank pins' wiring only                   -17.83 (0/0)     -3.61 (7/31)
Driven run only                          -5.57 (0/0)      -4.09 (7/31)
Both                                     +2.49 (4/16)     +3.88 (0/0)
======================================== ================ ================

At the codes that were worst before, and at high 0/0, the carriers (GHz) and gate swings (V) are
the following.

========== ================== ================== ==================
Code       Transistors        Model before       Model after
========== ================== ================== ==================
low 0/0    2.6415, 0.077      2.6186, 0.039      2.6430, 0.076
low 0/16   2.6053, 0.092      2.5911, 0.072      2.6060, 0.089
low 1/16   2.5870, 0.113      2.5787, 0.103      2.5884, 0.111
low 2/16   2.5654, 0.134      2.5613, 0.131      2.5674, 0.134
high 7/31  2.4254, 0.504      2.4193, 0.499      2.4238, 0.527
high 0/0   2.7033, 0.841      2.7028, 0.809      2.7072, 0.857
========== ================== ================== ==================

For the rise and fall we also tried 8.5 ns each, within the 22 ns that one anchor took before,
which gave -6.64 and -5.45 MHz with the earlier banks, against -5.22 and -4.04 MHz for 17 ns.
51 ns each gave -4.88 MHz in the low range, so 17 ns is kept. The block runs now cost 257 CPU-s at
typical against 129 s.

The tuning bench of this tree at typical on the extraction (signoff sim, 1273 CPU-s in all) then
read model_frequency at 3.88 MHz (high 0/0), with the low range at +2.49 MHz (4/16) and low 0/0
at +1.56 MHz. Its model check put the largest output power differences at +0.54 dB in the high
range (10/31) and +0.45 dB in the low range (15/16). slow_cold and fast_hot were not run.

Low range's top code at slow_cold
---------------------------------

With the kicked runs the tuning bench at slow_cold stopped on five low-range segments without a
steady carrier (0/16, 1/16, 2/16, 0/0 and 3/0). At 0/16 the kick's swing fell to 12 mV within
20 ns whatever its size (2, 4 or 10 mA), and the next codes of the same run then grew from there.
A 300 ns run of low 0/0 from en, without a kick, stayed below 1 mV and its frequency still drifted,
so that code does not start in any useful time at slow_cold. The 60 ns runs of the earlier bench
had read its growing small signal as a carrier (2.6069 GHz).

The bench now takes the band's top as the lowest coarse code at zero fine that oscillates, as it
already took the bottom at full fine, and a band code whose segment holds no steady carrier runs
once more alone. At slow_cold the low range then reaches from 2.2162 to 2.5736 GHz (1/0), so
band_high keeps 90 MHz of margin, and low 0/16 to 4/16 are held to the model at their own
amplitude (tuning bench, signoff sim, extracted layout with the control-pin dividers).

Start-up at the high fine codes
-------------------------------

The start-up deck ran the high range only at the band's lower edge with no fine unit on (8/0),
on the assumption that the largest tank starts slowest, and startup_growth looked only at fine 16.
At slow_cold the gate's negative conductance at rest fell as fine units went on, because each fine
unit sat behind a switch of 0.67 um a unit, a quarter of the coarse bank's width per fF, with its
gate at the divided vddl. The fine bank fully on took about 0.5 mS, nearly all that the coarse
bank's switches leave. The gate admittance at rest (small-signal, slow_cold, high range, extracted
layout, scratch runs with benches.runner on the signoff header) gave:

========== =========================== ===========================
Code       0.67 um a unit              2.68 um a unit
========== =========================== ===========================
8/0        -0.613 mS, tau 6.62 ns      -0.580 mS, tau 6.83 ns
6/13       -0.380 mS, tau 10.3 ns      -0.577 mS, tau 6.74 ns
5/25       -0.179 mS, tau 21.6 ns      -0.554 mS, tau 7.07 ns
5/31       -0.082 mS, tau 47.3 ns      -0.536 mS, tau 7.38 ns
3/31       -0.161 mS, tau 23.5 ns      -0.621 mS, tau 6.15 ns
========== =========================== ===========================

The deck now also starts the high range from en at the lower edge with the fine bank full and at
a 2.44 GHz code with most of it on (rows startup_fine and startup_fine_mismatch), and
startup_growth takes the span runs of every coarse code at fine 0 and 31 as well. On the earlier
drawing, with those records at 5/31 and 5/25, neither had settled 148 ns after en, so
startup_fine read the whole record, 147.9 ns (``signoff sim`` of the start-up bench at slow_cold,
no samples).

The fine switches now have the coarse bank's width per fF, 2.68 um a unit in 1.34 um fingers,
drawn as one device a bit. The wider switches barely add off capacitance, while the shorter device
row shortens the fine bank's off-node tracks, so every code at fine 0 moved up by about 30 MHz
(small-signal 8/0 at slow_cold from 2.3527 to 2.3814 GHz, 0/0 from 2.6176 to 2.6531 GHz) while
15/31 moved by -2.5 MHz at fast_hot. The fine span grew to about two coarse steps and the band's
bottom stayed where it was. The deck's codes were chosen again from kicked transients at
slow_cold: high 9/0 (2.4029 GHz) and low 6/24 (2.4058 GHz) at the lower edge, high 6/31 (2.4002
GHz) with the fine bank full and 5/26 (2.4408 GHz). With 8 mismatch samples at slow_cold
(``signoff sim signoff/intank.toml startup --corner slow_cold --samples 8``, extracted layout):

=================== ========= =============================
Figure              Nominal   Worst of 8 samples
=================== ========= =============================
t90, 9/0 and 6/24   61.3 ns   86.4 ns (sample 5)
t90, 6/31 and 5/26  65.3 ns   94.6 ns (sample 5, 6/31)
t90 from noise      67.6 ns   93.2 ns (sample 3)
growth tau          7.13 ns   9.80 ns (sample 3)
=================== ========= =============================

Every row is met, with about 5 ns of margin in the worst sample. The ``.ci/run`` of commit
0ea440b, after each bank's first divider was moved (Bank drives beside the gate drop), drew
other samples and gave 72.6, 78.5 and 77.2 ns for the three rows over mismatch, in sample 5. The weak samples (3, 5, 6, 7)
are weak at 9/0 as well, with -0.41 to -0.47 mS against -0.57 mS nominal, so their margin is set
by M1's rest gm and not by the fine bank. This draw of the samples differs from the earlier one
because the core has other devices now. The two records add about 2.5 CPU-min to each of the 9
runs of the deck.

Bank drives beside the gate drop
--------------------------------

The first carrier bench at fast_hot on the wider fine switches (run of the low range's band-edge
rows, extracted layout) chose high 11/9, where fine0 is on, and read stress_vgb at 1.321 V against
1.32 on fine0's switch. Its gate swung from 1.267 to 1.321 V about the divided level of 1.294 V,
while fine3's swung by 12 mV. Each bank's gate drop comes down on Metal5 at the bank's first x,
and the first divider's west riser ran under it on Metal3, which put 0.98 fF of the tank on
fine0's drive and 1.62 fF on coarse0's, against 0.58 fF for the other coarse bits (their track
crossings) and none for the other fine bits. A wider fine0 helped little in scratch runs (4 and 6
fingers gave 1.319 and 1.317 V), because the drive's own wiring to vss, 13 fF, outweighs the
switch's gate. The first divider of each bank now stands 4 um clear of the drop. The extraction
then gives 0.14 fF for fine0 and 0.91 fF for coarse0, and a scratch run of high 11/9 at fast_hot
reads fine0's gate at 1.288 to 1.302 V and coarse0's at 1.280 to 1.308 V.

Fine steps at the carries
-------------------------

With the fine switches drawn as one device a bit, the off nodes' wiring no longer grows with the
bit's weight. In the folded extraction the wiring on m0 to m4 is 21.7, 29.5, 40.6, 52.2 and
73.3 fF for 1, 2, 4, 8 and 16 units, against 28.9, 36.4, 65.1, 114 and 211 fF when every 0.67 um
finger stood in its own ring. A small bit's off capacitance is now mostly wiring, so its step is
light against the large bits', and the carry from 7 to 8 and from 15 to 16 is a step of 3 to 4
LSB. In the low range at fast_hot (small-signal, coarse 13) fine 0 to 1 moves the carrier by
1.0 MHz, 7 to 8 by 5.4 MHz and 15 to 16 by 6.3 MHz, with 1.6 MHz a step on average over the
span. Kicked 30 ns runs at the same codes give 6.9 and 7.9 MHz at the two carries, against 3.4
and 2.1 MHz on the earlier drawing, whose whole fine span was 30 MHz against 49 MHz now. The
band's rows judge the ends of each fine span, and the carrier search tries the neighbouring
coarse code where a carry jumps over its window, so no row fails on this, but the largest step
between neighbouring fine codes is now about 8 MHz at fast_hot. Each fine span covers
about two coarse steps, so a carrier that one coarse code jumps over can often be reached from
another, but not everywhere (Low range at the band's edges).

Low range at the band's edges
-----------------------------

The carrier bench now also runs the low range at the codes nearest both band edges from inside
the band (pout_low_lower_edge, efficiency_low_lower_edge and the two upper-edge rows), found by
the same kicked secant search with a window of 2.5 MHz inside each edge, and one 150 ns run from en
at each. The first runs on the extraction with the four times wider fine switches gave these
figures (carrier bench, signoff sim, one run a corner, 4 ps Gear step so carriers read about
3 MHz low):

=============  ===========================  ===========================  ===========================
Corner         Lower edge                   2.44 GHz                     Upper edge
=============  ===========================  ===========================  ===========================
typical        11/10 2.4018, -8.71, 8.58    9/11 2.4406, -8.22, 9.61     7/15 2.4832, -7.88, 10.43
slow_cold      7/18 2.4016, -8.85, 10.09    5/18 2.4412, -8.97, 9.88     2/30 2.4833, -9.74, 8.32
fast_hot       13/24 2.4026, -9.09, 6.49    13/7 2.4433, -8.50, 7.44     10/16 2.4761, -8.04, 8.30
cross_ss_hot   6/28 2.4007, -10.59, 6.98    5/20 2.4385, -11.48, 5.73    4/14 2.4745, -21.29, 0.61
cross_ff_cold  14/14 2.4018, -8.36, 7.45    13/4 2.4409, -7.84, 8.42     10/13 2.4818, -7.31, 9.53
=============  ===========================  ===========================  ===========================

Each entry is code, carrier in GHz, output in dBm and efficiency in %. The DC power hardly moves
over the band at one corner (1.563 to 1.569 mW at typical, 1.89 to 1.90 mW at fast_hot, of which
0.146 mW is vref and vddl there), so the spread comes from the output per mA. We read it from the
long runs as the output amplitude over the vdd current. It is 39.8, 42.2 and 43.9 mV/mA from the
lower edge to the upper at typical, 34.9, 37.2 and 39.4 at fast_hot, and 42.7, 42.4 and 39.0 at
slow_cold, where the slope turns over. At typical and fast_hot the gate swing is the same at
every code within 10%, and M1's drain-source voltage comes down to 0.06 to 0.08 V at its trough.

The slope comes from the drain network. An AC run of the low range with the tank held (en low,
1 A into the drain, 8/16, on the cells.spice of each run above) gives the drain-to-out
transimpedance ``|Z21|`` and the drain impedance Zd:

=============  =====================  =====================  =====================
Corner         2.400 GHz              2.440 GHz              2.4835 GHz
=============  =====================  =====================  =====================
typical        29.0, 36.9+9.7j        29.3, 38.0+4.8j        29.1, 37.7-0.3j
slow_cold      29.0, 37.3-6.1j        27.2, 33.9-9.5j        25.4, 30.5-11.6j
fast_hot       23.5, 24.5+19.2j       25.1, 27.6+18.3j       26.8, 31.1+16.5j
cross_ss_hot   29.0, 37.5-4.0j        27.6, 34.8-7.9j        26.0, 31.6-10.6j
cross_ff_cold  24.3, 25.8+19.3j       25.9, 29.1+18.0j       27.6, 32.5+15.8j
=============  =====================  =====================  =====================

CD, Co and Cz are all cap_cmim, so the drain network's resonance moves with the cap corner
while the carrier's code follows it at the gate. It sits in the band at typical, above it with
bcs and below it with wcs. With bcs ``|Z21|`` falls by 1.1 dB towards the lower edge, where it is
1.8 dB under typical, and that is the fast_hot lower edge's efficiency. With wcs the drain turns
capacitive towards the upper edge, and M1's gate-drain capacitance then loads the gate tank. At
slow_cold the loop still holds, but at cross_ss_hot, where M1 is slow and hot, the upper edge
barely oscillates (-21.3 dBm). At fast_hot the efficiency at 1.90 mW needs -8.76 dBm, which leaves
0.76 dB below the -8 dBm limit, while the band's slope there is 1.0 dB, so no tail current meets
both edges.

The fine bank's large-signal steps are uneven at fast_hot. The searches found 14/15 at 2.4072 and
14/16 at 2.3994 GHz, 13/7 at 2.4430 and 13/8 at 2.4362 GHz, and 10/15 at 2.4843 and 10/16 at
2.4760 GHz (kicked 30 ns runs), against about 1 MHz for one fine step elsewhere. Where two
neighbouring fine codes lie on both sides of an edge's window, the search tries the neighbouring
coarse code, which at fast_hot reaches the upper edge at 9/24 (Low range's upper edge after the
wider fine switches).

Two attempts, each a scratch copy of the extraction with the bench's own 150 ns runs at the
codes above:

- CF, the low range's fixed Co, cut from 26.5 to 24 um to lift the drain network's resonance.
  At cross_ss_hot the upper edge (4/14) rose from -21.29 to -12.18 dBm and 4.88%, 5/20 went to
  -10.57 dBm and 7.04%, and 6/28 to -10.21 dBm and 7.60%. At fast_hot the lower edge (13/24) fell
  from 6.49 to 6.03%, and 13/7 from 7.44 to 6.95%, which loses efficiency_low. Rejected.
- RM from 150 to 162 um, for about 7% less tail current. At fast_hot the vdd power fell from
  1.758 to 1.628 mW, but the output fell by 0.66 dB at 13/24 (-9.75 dBm, 5.97%), 0.65 dB at 13/7
  (6.86%) and 0.66 dB at 10/16 (-8.70 dBm, 7.64%). The low range is still current-limited at
  fast_hot, and its efficiency goes with the current. Rejected.

Neither knob moves the drain network against the cap corner.

The third attempt switched part of Co with the coarse code, so that the drain network would follow
the cap corner as the gate's code does. coarse3 is set at every in-band code with bcs and clear at
every one with wcs, and it splits typical's band (11/10 and 9/11 set, 7/15 clear). In scratch
copies of the folded extraction CF was cut, and a cap_cmim CX went from out to a node that an NMOS
(60 um in 12 fingers, estimated junction areas) pulls to vss, with that node biased to vdd through
a 60 um rhigh as nco is. The switch's gate was tied to coarse3's divided drive in the coarse bank,
which is right for the low range alone. The gating that holds it off in the high range was not
built, the high range was not run, and the new nodes carry no extracted wiring. Each figure comes
from the carrier bench's own 150 ns run from en at the code given (4 ps Gear step, so carriers read
about 3 MHz low). CX lowers the carrier by about 4 MHz where it is on, so at typical and fast_hot
the edge codes were moved by a fine step or two to stay inside the band. The crossings' codes
were not searched again.

At fast_hot, where every in-band code has coarse3 set, four sizes gave:

===================  ===========================  ===========================
CF, CX (um)          Lower edge                   Upper edge
===================  ===========================  ===========================
26.5, none (built)   13/24 2.4027, -9.09, 6.49    10/16 2.4759, -8.05, 8.29
24, 20               13/23 2.4031, -8.66, 7.17    10/14 2.4806, -7.84, 8.70
23, 22               13/23 2.4029, -8.69, 7.11    10/15 2.4799, -7.94, 8.50
22, 24               13/24 2.3984, -8.80, 6.96    10/16 2.4718, -8.12, 8.17
===================  ===========================  ===========================

The first line is the built circuit run again on the extraction with the moved dividers, and it
repeats the earlier run. CF 24 um and CX 20 um gave the best lower edge, and at every corner:

=============  ===========================  ===========================  ===========================
Corner         Lower edge                   2.44 GHz                     Upper edge
=============  ===========================  ===========================  ===========================
typical        11/8 2.4009, -8.73, 8.58     9/11 2.4370, -8.55, 8.95     7/16 2.4762, -7.93, 10.30
slow_cold      7/18 2.4027, -8.79, 10.21    5/18 2.4407, -8.71, 10.45    2/30 2.4806, -9.15, 9.49
fast_hot       13/23 2.4031, -8.66, 7.17    13/7 2.4389, -8.24, 7.91     10/14 2.4806, -7.84, 8.70
cross_ss_hot   6/28 2.4014, -10.25, 7.54    5/20 2.4378, -10.64, 6.93    4/14 2.4759, -12.33, 4.72
cross_ff_cold  14/14 2.3972, -7.91, 8.28    13/4 2.4356, -7.49, 9.15     10/13 2.4758, -7.11, 9.99
=============  ===========================  ===========================  ===========================

CF and CX are square and given by their side. Typical's 7/15 read 2.4843 GHz with CX, just over
the band, so its upper edge is 7/16 (the fine bank's top bit moves it by 8 MHz there). The lower
edges of 22/24 at fast_hot (2.3984 GHz) and of cross_ff_cold (2.3972 GHz) lie under the band, and
their next codes were not run.

It failed for two reasons. At fast_hot CX lifts the whole band, not its lower end. The band's
spread came down from 1.04 dB to about 0.8 dB, but 7% of 1.90 mW needs -8.77 dBm at the lower edge,
which leaves 0.77 dB under -8 dBm, and every size traded the lower edge's efficiency against the
upper edge's level. The lower edge's output was highest at 24/20 and fell with more capacitance,
so a larger CX does not help.

The other reason is at the upper edges with coarse3 clear. Typical's needs more fixed Co and
slow_cold's needs less, and the coarse code does not tell them apart. At 7/15 typical read
-7.86 dBm with CF 24 um, -8.03 dBm with 29 um (2.4805 GHz) and -8.30 dBm with 31 um (2.4796 GHz),
while CF 29 um cut slow_cold's 2/30 from 8.32 to 6.59% (2.4868 GHz). At the crossings,
cross_ss_hot's upper edge rose from -21.29 to -12.33 dBm, still under the window, and
cross_ff_cold's levels rose by 0.2 to 0.4 dB.

The circuit is unchanged. The three attempts together show that Co, fixed or switched by coarse3,
cannot meet the fast_hot edges and typical's upper edge at once. We read the cause as CD and Cz,
which move with the cap corner too, while the tail current sets the level at every corner together.

A tail current stepped by the coarse code would not meet fast_hot either, by the figures of the
first table. The low range is current-limited there, so its output goes with the square of the
tail current and its efficiency nearly with the current. The lower edge (13/24, 6.49%) needs
7.9% more current for 7%, while the 2.44 GHz code (13/7, -8.50 dBm) takes at most 5.9% more before
it passes -8 dBm, and both are coarse 13. This was worked from the recorded runs and not simulated.

Crossings on the drawing with the moved dividers
------------------------------------------------

``make crossings`` ran all six crossings on the drawing with each bank's first divider moved
(small-signal, carrier and tail bias benches on the folded extraction, one signoff sim run each,
doc/crossings.rst, large-signal carriers from a 4 ps Gear step and so about 3 MHz low). The tail
reference holds at every crossing, and so does the high range but for M1's gate-drain peak of
1.223 V at cross_ff_cold and the stretch row hd3. The stress rows at cross_ff_cold now read 1.310 V,
where they read 1.321 to 1.325 V before the dividers were moved.

The two crossings with wcs passives at 85 C fail in the low range. At cross_ss_hot (ss, 0.45 V) it
gives 5.73% at 2.44 GHz, 6.98% at the lower edge and -20.92 dBm at the upper edge (4/14), as before.
At cross_ff_wcs (ff, 0.55 V) it gives 4.72% at 2.44 GHz and 5.92% at the lower edge, and the upper
edge's code (3/22) does not oscillate in its 150 ns run from en (-49.5 dBm), although its kicked
search run read 2.4824 GHz. The small-signal bench also misses startup_growth at both, with 25.0 and
30.9 ns at low 5/0 (2.4894 and 2.4865 GHz, just above the band) and 22.9 and 23.7 ns at low 2/31
inside the band. The small-signal loop conductance at the gate (negative grows) shows why:

================  ====================  ====================  ==================
Crossing          Near 2.40 GHz         Near 2.48 GHz         Low range, vdd
================  ====================  ====================  ==================
cross_ss_cold     7/0 2.3953, -2.00     2/16 2.4792, -0.91    2.65 mA
cross_ss_hot      8/0 2.3953, -1.01     2/31 2.4827, -0.15    2.54 mA
cross_ff_wcs      8/0 2.3935, -1.02     2/31 2.4798, -0.15    2.53 mA
cross_ff_hot_low  12/16 2.3984, -2.95   9/0 2.4782, -2.84     3.10 mA
================  ====================  ====================  ==================

Each entry is the low range's code, its small-signal carrier in GHz and the conductance in mS. The
current is the vdd current of the carrier bench's 2.44 GHz run. cross_ss_cold and cross_ss_hot
differ only in temperature and draw nearly the same current, but at 85 C the loop has 0.8 to 1 mS
less gain over the band, and near the upper edge, where the wcs drain network turns capacitive (Low
range at the band's edges), almost nothing is left. cross_ff_wcs gives the same figures with fast
transistors at 0.55 V, so the cap corner and the temperature set it, not the process or the supply.
With bcs at 85 C the loop keeps nearly 3 mS over the band on a fifth more current.

Three more crossings miss by a little. At cross_ss_bcs the upper edge (9/24, 2.4806 GHz) reads
-7.59 dBm against -8. The bcs drain network rises towards the upper edge as at fast_hot, and the bcs
resistors give the low range 3.33 mA from vdd at ss and -20 C, against 2.65 mA with wcs at
cross_ss_cold. At cross_ff_hot_low the lower edge's efficiency is 6.46% (14/14, 2.4008 GHz), as at
fast_hot. The held notch at the lower edge reads -29.73 dB there at coarse 8, against -30.1 dB at
fast_hot in the .ci/run of 0ea440b. Two scratch signoff sim runs of the small-signal bench at that
crossing read -29.74 dB with vdd at 0.55 V and -30.13 dB with vddl at 1.32 V, both at coarse 8, so
the notch follows vddl and not vdd. vddl sets the switches' gate drive through the control pins'
dividers.

The circuit is unchanged. The attempts of Low range at the band's edges lifted cross_ss_hot's upper
edge to -12.2 dBm at best and cost fast_hot's lower edge, and signoff/pending lists every crossing's
misses.

Model check on the wider fine switches
--------------------------------------

On the drawing with the wider fine switches the tuning bench's model check stopped at typical on
low 0/0. The model started its steady-state solve from the middle of its amplitude tables, where
the loop phase of that code, 0.9% above its start-up threshold, has no zero inside the anchors'
window, although it has one where the loop gain reaches 1 (0.021 V). The solve now walks up the
tables from the smallest amplitude, four table points a step, and takes the first amplitude where
the loop gain at the phase zero falls to 1.

With the check running, the model was 8 to 14 MHz low at every fine-31 code and up to 19.5 MHz high
at the high range's top codes at fast_hot (model parameters of the last ``.ci/run``'s tuning
folders against that run's carriers). There were three causes.

- The bank deck measured each bit alone and the model added the bits up. An on bit grounds the
  wiring beside its neighbours' off nodes, so on the extraction the fine bank at 31 holds 248.9 fF
  at 2.44 GHz against 260.4 fF for its bits added up. The deck now runs each bank at each of its
  codes (16 and 32 instances a range in one AC run).
- The hold switches on the gate conduct at the high range's top swing. Driven alone at 2.74 GHz
  at fast_hot, the gate's own parts read 0.08 mS at 0.7 V, 0.56 mS at 0.8 V and 5.1 mS at 0.9 V,
  which the small-signal network cannot show, so the model put high 0/0 at 0.90 V of swing
  against the transistors' 0.765 V. The driven run now carries copies of the gate's MOS devices
  other than M1, each terminal on a controlled source that follows its net, and the model stamps
  their admittance's rise over the smallest amplitude at the gate (the gate_swing term). A copy of
  the whole core without M1 did the same but doubled the block runs' time (410 against 210 CPU-s
  at typical).
- The model took its carrier to a 4 ps Gear step. ngspice steps by 2.1 to 3.6 ps at the high
  range's swing, so the model read 1 to 2 MHz low there. It now uses the RMS step of the window it
  reads.

A kicked segment that the tuning bench found unsteady and whose swing falls is a kick dying away,
and the check no longer reads a carrier from it. It lists these codes with the model's loop gain
at rest (low 0/0 at typical with 1.009, and low 0/0, 0/16, 1/0 and 2/0 at slow_cold with 0.93 to
1.01).

==========  ========================  =========================================
Corner      model_error_mhz           Range of the other codes (MHz)
==========  ========================  =========================================
typical     +2.10 (low 4/31)          high -1.96 to +1.09, low -2.05 to +2.10
slow_cold   -5.75 (low 3/0)           high -1.85 to +1.11, low -2.18 to +1.84
fast_hot    +3.75 (low 0/0)           high -1.83 to +3.47, low +0.26 to +3.75
==========  ========================  =========================================

Runs: ``signoff sim signoff/intank.toml tuning`` at each corner on this tree, extracted layout,
model_check.json of each run folder (74 codes at typical, 65 at slow_cold, 72 at fast_hot).

Low 3/0 at slow_cold misses by 0.75 MHz. It runs at 2.5428 GHz, 60 MHz above the band, 8.6% above
its start-up threshold, and settles at 0.066 V of gate swing on the transistors (steady from 30 to
150 ns in a 160 ns kicked run) against 0.057 V in the model. At the transistors' swing the model
reads 3.8 MHz low, and its carrier there rises by 0.12 MHz per mV of swing. Two attempts on the
low range's driven run, each refitting or rerunning it at slow_cold in scratch, did not close it.
Polynomial orders 3, 7 and 9 instead of 5 gave -4.11, -5.78 and -5.83 MHz at low 3/0, and a 51 ns
ramp instead of 17 ns, which lets the bias follow the swing, gave -5.95 MHz.

Low range's upper edge after the wider fine switches
----------------------------------------------------

Since the fine switches were widened (Start-up at the high fine codes) the low range's output at
the band's upper edge is over -8 dBm at typical and at fast_hot. The carrier bench reads -7.88 dBm
at typical's 7/15 (2.4832 GHz). A run of the drawing before the change (commit 52d04b3, extraction
rebuilt, 250 ns from en and read over the last 15 ns) gave -8.01 dBm at that edge's least fine code
(7/8) and -8.33 dBm at 5/31, so the edge had 0.01 dB to spare. The fine bank's series loss had held
the level there, and without it 6/23 rose by 0.34 dB and the least fine code by about 0.1 dB.

At fast_hot the search stopped at 10/16 (2.4757 GHz, -8.05 dBm). Its secant came back to 10/14
after five runs, which ended the search, while 10/15 (2.4843 GHz) was never run and 9/24 to 9/27
lie in the band near its edge. When the secant now returns to a tried code, the search narrows in
on the nearest code's coarse code between its codes above and below the window. Where two
neighbouring fine codes hold the window between them, it goes to a neighbouring coarse code and
searches along it before it tries the other. Each goal has up to ten kicked runs instead of eight.
At fast_hot the upper edge is now 9/24 (2.4809 GHz, -7.98 dBm, 8.41%), so the row misses there too.
The same change took fast_hot's 2.44 GHz code in the low range from 13/7 (2.4433 GHz, outside the
search's 2 MHz) to 11/25 (2.4409 GHz, -8.53 dBm, 7.38%), and left typical and slow_cold as they
were (``signoff sim`` of the carrier bench at each corner, extracted layout). In runs of 800 ns from
en at typical's 7/15 and fast_hot's 9/24 and 13/24, every 50 ns window from 100 ns on reads within
0.01 dB of the last, so the bench's window (100 to 150 ns) reads the steady level.

The upper edge needs about 0.15 dB less output at typical and 0.1 dB less at fast_hot, while
fast_hot's lower edge (13/24, 6.49%) and the crossings' low-range misses may not lose more than a
tenth. Three attempts, each in scratch copies of the extraction with the bench's own 150 ns runs
from en (4 ps Gear step, so carriers read about 3 MHz low), are below. The tail current was cut by
widening MM from 5 to 5.138 um, 2.7% less current at every code, and a cut by coarse code was read
from those runs at the codes that it would cut and from runs of the built circuit at the others.
No leg switched by the coarse code was drawn.

===============================  ==================  ==================  ==================  ==========================
Attempt                          typical, upper      fast_hot, upper     fast_hot, lower     cross_ss_hot
===============================  ==================  ==================  ==================  ==========================
Built                            7/15 -7.88          9/24 -7.98          13/24 6.49%         6/28 6.98%, 5/20 5.73%,
                                 6/21 -7.89                                                  4/14 -20.92
Tail 2.7% lower at coarse 0-11   7/15 -8.22          9/24 -8.26          13/24 6.49%         6/28 6.40%, 5/20 5.02%,
                                 6/23 -8.24          9/25 -8.28                              4/14 -43.83
RL 14 to 15.4 um                 7/15 -8.08          9/24 -8.21          13/24 6.28%         not run
Tail 2.7% lower at coarse 7-11   7/15 -8.22          9/24 -8.26          13/24 6.49%         as built
                                 6/21 -7.89
===============================  ==================  ==================  ==================  ==========================

Output is in dBm, efficiency in %. The first attempt keeps full current at coarse 12 to 15, where
fast_hot's lower edge and 2.44 GHz code lie, by a leg that coarse3 and coarse2 switch in together.
It meets the upper edge at both corners, but cross_ss_hot's band lies at coarse 4 to 6, where the
loop barely holds, and 2.7% less current there costs 0.6% of efficiency at the lower edge and stops
the upper edge. The second raises gb in the low range by lengthening RL, so that the drain's
trough, at 0.07 V over the source at typical, would bound the strongest codes first. It also cuts
the tail current through the reference's sense level (1.7 to 1.9% less DC power), and both edges fell
alike, by 0.20 dB at typical (11/10 from -8.71 to -8.91 dBm) and 0.23 dB at fast_hot, which took
fast_hot's lower edge to 6.28%. The third leaves coarse 4 to 6 at full current for cross_ss_hot.
Typical's band then still reaches its edge on coarse 6, with 6/20 at 2.4838, 6/21 at 2.4825 and
6/22 at 2.4809 GHz, all at -7.88 to -7.90 dBm, within 1 MHz of 7/15. Coarse 6 also holds
cross_ss_hot's lower edge (6/28), so no step by the coarse code tells the two apart. Its decode
would also need coarse2 and coarse3 low as well as high, which NMOS legs at the tail cannot give.

The circuit is unchanged, and pout_low_upper_edge stays in signoff/pending at -7.88 dBm at typical
and -7.98 dBm at fast_hot.

Sign-off run over its CPU time
------------------------------

The whole ``.ci/run`` took 282 CPU-min and 48 min 12 s on 8 cores, with the tuning bench's 122
transients of 60 ns, the carrier searches of 110 ns in three benches, the pushing runs stepped at
80 ns, the decoupling fault's own pushing runs at three corners (33.5 CPU-min) and 64 small-signal
runs a corner, each of which spent most of its time parsing the kit's models. With the kicked and
stepped runs, the fault read from gb's ripple, the bank's matching on its own bench and the
small-signal codes set by alter in one ngspice run, a ``.ci/run`` passed in 35 min 8 s and
246 CPU-min, and another of the same tree with its documents updated in 38 min 20 s and 265 CPU-min. Its bench runs took 187 CPU-min, of which the tuning bench took 80 and the model's
block runs, now twice as long (Gate loss at the low range's top codes), a good part of the noise
bench's 24. That is still over the 150 CPU-min aim, and CI has not been run on a 2-core machine.
The ``.ci/run`` of commit 0ea440b, with the start-up records at the high fine codes, the low
range's band-edge runs and the pushing at fast_hot with 0.45 V, took 229.5 CPU-min and 33 min
43 s, because the tuning bench's model check now stops before its own transients
(model_frequency); its command benches took 159.6 CPU-min, tuning 60.4 of them.

Tool traps met
--------------

A transient at a 4 ps maximum step with gear integration reads the carrier 2.7 to 4.4 MHz
(about 0.15 %) below runs at 2 ps and 1 ps, as the integration error f (2 pi f h)^2 / 3
predicts. Every carrier figure of the benches carries this bias, and the model applies the
same term, at the RMS step of the window read, when it is compared with the transients.

The shell of these machines names another kit in PDK, and the kit's xschemrc then stops half way
and xschem writes a top-level deck instead of a subcircuit, still exiting 0. xschem/xschemrc sets
PDK before it sources the kit's rc. A second tran in one ngspice run restarts from zero, so the
system deck settles without a step limit, stops at 16.1 us and resumes with the 4 ps limit.

ngspice warns of a singular matrix at the node between two extracted segments of RM in some
mismatch samples, then finds the operating point by gmin stepping. The benches let that one
pattern through when the completed rescue follows it, and any other singular matrix still voids
the run.

ngspice reads a .param named ln as its ln() function and stops with a formula error. The
fixture's bias_enable_time has a default, and because the last .param of a name wins, a deck sets its own
bias_enable_time after including the fixture (Job.extra in the command benches).
