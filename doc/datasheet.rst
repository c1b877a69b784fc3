intank datasheet
================

intank is a 2.4 GHz transmit oscillator for Bluetooth Low Energy on IHP SG13G2. A single NMOS is
the digitally controlled oscillator and the power amplifier at once, with source-to-gate
transformer feedback and a zero-shifting capacitor across the output transformer for the second
harmonic. It delivers 0 dBm (high range) or -10 dBm (low range) into a 50 ohm antenna port from a
0.45 to 0.55 V supply, over -20 to 85 C.

Every figure here comes from the schematic netlist with estimated wire loads. The core is drawn
and DRC clean, but no figure comes from its extraction yet.

Pins
----

============== ========= ==================== ==============================================
Pin            Direction Level                Function
============== ========= ==================== ==============================================
vdd            supply    0.45 to 0.55 V       oscillator supply at the T2 primary
vss            ground    0 V
vddl           supply    1.2 V +/-10 %        logic level of every control pin
vref           input     1.2 V                reference for the gate bias and the tail mirror
out            RF        50 ohm               antenna port
bias_en        input     vddl logic           gate-bias generator on
en             input     vddl logic           oscillator on; while low, the tank is held
range          input     vddl logic           1 = high range (0 dBm), 0 = low range (-10 dBm)
coarse[3:0]    input     vddl logic           coarse capacitor bank, 1 adds capacitance
fine[4:0]      input     vddl logic           fine capacitor bank, 1 adds capacitance
============== ========= ==================== ==============================================

The control pins are driven by the sequencer rtl/intank_seq.sv, clocked by the 32 MHz reference.
A transmit request raises bias_en, the gate-bias filter settles for 512 cycles (16 us) with the
tank held, and en and ready then rise together. The tune word is registered on the clock, so that
every bank bit switches on one edge. A falling request drops en first and bias_en one cycle later.

Operating conditions
--------------------

The benches feed the IP as a chip would: vdd through 0.5 ohm and 1 nH, vref through 100 ohm, the
control pins through 500 ohm with 100 ps edges, and out into 50 ohm with 0.3 pF of pad
capacitance. DC power is everything drawn from vdd, vref and vddl together.

Performance
-----------

Every row of the specification, from the last `signoff run signoff/intank.toml` of the schematic
(build/signoff/intank/spec/values.csv). A blank cell is a corner that the row does not name. The
rows that are still missed, and the figures not measured yet, are listed with their reasons in
signoff/pending.

.. include:: results_table.rst

Further figures from the same run at typical, from the carrier, pushing and noise benches
(schematic):

======================================= ================ ======================================
Parameter                               Value            Note
======================================= ================ ======================================
High range efficiency                   26 %             output over DC power of vdd, vref and
                                                         vddl
High range DC power by pin              5.06 mW vdd,     vddl draws under 1 uW
                                        0.09 mW vref
Low range DC power by pin               1.41 mW vdd,
                                        0.09 mW vref
Carrier in the vdd bond wire            0.74 mA high,    fundamental of the 1 nH wire's current
                                        0.19 mA low
Carrier at vdd and gb                   23 and 20 mVpp   high range
Codes at 2.44 GHz                       5/14 high, 6/21  coarse/fine
                                        low
Pushing                                 -6.4 MHz/V       larger magnitude of the +10 and -10 mV
                                                         steps, each against a run without a
                                                         step
Spur sidebands, 2 mVpp at 2 MHz         -50.7 dBc lower, model, FM and AM add on the lower side
                                        -71.6 dBc upper
Spur sidebands on transistors           -49.9 dBc lower, 1.2 us with the ripple less a run
                                        -53.8 dBc upper  without it (``make ripple``,
                                                         doc/ripple.rst)
Phase noise at 1 MHz offset             -122.6 dBc/Hz    estimate: tank -123.0 (Q 7.6, noise
                                                         factor 1.24) and FM from gb's noise
                                                         -133.2 (noise bench, doc/model.rst)
======================================= ================ ======================================

The phase noise is an estimate from .noise at the rest point, because ngspice has no periodic
noise analysis. It adds the tank's noise through Leeson's formula to the FM that gb's noise makes
through the carrier's measured sensitivity to gb (-162 MHz/V at typical). It leaves out M1's 1/f
noise upconverted into the carrier, M1's cyclostationary noise at large signal, and the gate
bias's noise under the swing, which enters only as gb's noise at the rest point. The rows of the
spur on transistors and of the phase noise come from ``signoff sim`` runs of the ripple and noise
benches of the same tree (schematic), the others from the signoff run.

Curves
------

.. image:: tuning.png

Carrier against coarse code at both ends of the fine bank, in both ranges. Lines are the
small-signal resonance of the gate admittance, points the carrier of transient runs, and the grey
band is 2.40 to 2.4835 GHz (tuning bench, typical, schematic).

.. image:: carrier.png

The antenna waveform at 2.44 GHz in each range, and its first five harmonics (carrier bench,
typical, schematic).

.. image:: startup.png

Start-up from the held state with the gate bias settled, at the lower band edge in each range
(startup bench, slow_cold, schematic).

Layout
------

.. image:: layout.png

The drawn core, 705 x 443 um, from layout/intank_core.tcl (``make layout-plot``). The vdd and gb
decoupling arrays fill the top, M1 with its replica and the tail rows sit at the west edge beside
the transformer pins, and the banks and bias devices run along the channel of tracks below.

Programming
-----------

Codes rise with capacitance, so the carrier falls with code. At typical the high range reaches
2.44 GHz at coarse 5, fine 14, and the low range at coarse 6, fine 21. Near 2.44 GHz the coarse
step is about 31 MHz and the fine step about 1.7 MHz in the high range (26 MHz and 1.3 MHz in the
low range). The fine span is about 1.6 coarse steps, so neighbouring coarse codes overlap by at
least 10 MHz inside the band at typical and the band has no gap between codes (tuning bench,
band_overlap, schematic).
