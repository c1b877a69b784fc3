intank datasheet
================

intank is a 2.4 GHz transmit oscillator for Bluetooth Low Energy on IHP SG13G2. A single NMOS is
the digitally controlled oscillator and the power amplifier at once, with source-to-gate
transformer feedback and a zero-shifting capacitor across the output transformer for the second
harmonic. It delivers 0 dBm (high range) or -10 dBm (low range) into a 50 ohm antenna port from a
0.45 to 0.55 V supply, over -20 to 85 C.

Every figure here comes from the schematic netlist with estimated wire loads. The core is only
partly drawn, so no figure comes from an extracted layout yet.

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

Further figures from the same run at typical, from the carrier, pushing and noise benches:

======================================= ================ ======================================
Parameter                               Value            Note
======================================= ================ ======================================
High range efficiency                   26 %             output over DC power of vdd and vref
Bank and range switch node peak         0.98 V           both ranges, 1.00 V at fast_hot
Codes at 2.44 GHz                       6/16 high, 7/30  coarse/fine
                                        low
Pushing by step                         -12.2 MHz/V up,  the row holds the larger magnitude
                                        -20.5 MHz/V down
Output power against supply             +0.22 dB for     high range, from the same steps
                                        +10 mV
Spur sidebands, 2 mVpp at 2 MHz         -43.9 dBc lower, model, FM and AM add on the lower side
                                        -48.4 dBc upper
Phase noise at 1 MHz offset             -123.6 dBc/Hz    model estimate from .noise, tank Q 8.1,
                                                         noise factor 1.5
======================================= ================ ======================================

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

Programming
-----------

Codes rise with capacitance, so the carrier falls with code. At typical the high range reaches
2.44 GHz at coarse 6, fine 16, and the low range at coarse 7, fine 30. Near 2.44 GHz the coarse
step is about 35 MHz and the fine step about 1.6 MHz in the high range (1.4 MHz in the low range).
The fine span is about 1.5 coarse steps, so neighbouring coarse codes overlap by at least 12.3 MHz
inside the band at typical and the band has no gap between codes (tuning bench, band_overlap).
