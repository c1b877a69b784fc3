The model against transistors
=============================

The model (intank/model.py) solves the loop of the gate, source and drain networks with M1's
large-signal gm and charge partials. We take its parameters from block runs at the corner where a
bench runs (benches/model_blocks.py), which are the passive network with M1 at rest, each bank at
each of its codes, and a driven run of M1 inside its transformers, which also reads the gate's
hold switches at their large-signal swing. From these it gives the carrier and the
output power of any code in either range. The supply spur comes from the pushing measured on
transistors, and the phase noise is an estimate. The figures of the three corners come from the
extracted layout, and the other tables from the schematic netlist with estimated wire loads, each
from the runs named with it.

Carrier and output power at the three corners
---------------------------------------------

The tuning bench holds the model to the carrier of every coarse code in both ranges (the
model_frequency row). Its kicked runs hold every coarse code at fine 16, and the fine ends of
the codes that reach the band, for 14 ns each (doc/design_notes.rst, Kicked and stepped runs),
and the model check reads each segment's last 5 ns. A segment whose gate amplitude stays within
2% of its final value there is held to the model's steady state, and one that is still growing is
held to the model at its own amplitude, with no power figure. A segment that the bench found
unsteady and whose swing falls is a kick dying away at a code that does not oscillate, and it is
listed rather than compared. The model's carrier is taken to the transient's own Gear step, the
RMS of its steps in the window read. The bound is 4 ps, which reads about 3 MHz low at 2.44 GHz,
and at the high range's swing ngspice steps by 2.1 to 3.6 ps.

The same settled segments give the output power into 50 ohm, and the bench prints the model's
power less the transistors' for each range, at the code where it differs most
(``model_pout_high_db``, ``model_pout_low_db``), and at the code that differs most among those
whose carrier lies inside 2.40 to 2.4835 GHz (``model_pout_high_band_db``,
``model_pout_low_band_db``). These figures have no row.

========================= ===================== ===================== =====================
Figure                    typical               slow_cold             fast_hot
========================= ===================== ===================== =====================
model_error_mhz           +2.10 (low 4/31)      -5.75 (low 3/0)       +3.75 (low 0/0)
model_pout_high_db        -0.57 (high 1/16)     +0.84 (high 12/16)    -0.40 (high 0/16)
model_pout_high_band_db   +0.43 (high 11/0)     +0.32 (high 6/31)     +0.20 (high 13/0)
model_pout_low_db         -0.45 (low 1/0)       -1.03 (low 3/0)       +0.41 (low 15/31)
model_pout_low_band_db    +0.39 (low 12/0)      -0.25 (low 2/31)      +0.38 (low 15/0)
========================= ===================== ===================== =====================

Runs: ``signoff sim signoff/intank.toml tuning`` at each corner, extracted layout, each code's
rows in model_check.json of its run folder.

The model meets its 5 MHz at typical and fast_hot. At slow_cold every code is within 2.2 MHz but
low 3/0, which runs 60 MHz above the band and 8.6% above its start-up threshold, with 0.066 V of
gate swing on the transistors against 0.057 V in the model, and reads 5.75 MHz low
(doc/design_notes.rst, Model check on the wider fine switches). Inside the band it gives the
output power of both ranges within 0.43 dB at every corner.

Supply and temperature
----------------------

We build the model at the typical process at the ends of the supply range (0.45 and 0.55 V at
27 C) and of the temperature range (-20 and 85 C at 0.50 V), and compare it there with transistor
carriers and power at coarse 0, 7 and 15 of fine 16 in both ranges. ``make model-sweep`` runs it
and writes the page Model over supply and temperature.

Over the five points the model's carrier stays within 3.7 MHz of the transistors', the largest
error at the high range's coarse 0 (+3.70 MHz at 0.55 V). Its power stays within 0.56 dB in the
high range and within 0.52 dB in the low range, reading about 0.5 dB low at the high range's
coarse 0 and up to 0.54 dB high at its coarse 15. At 85 C the low range's coarse 0 is still
growing at 200 ns on transistors while the model puts it just above its start-up threshold, so it
has no power to compare there. The model follows the low range's supply slope, 43 to 91 MHz/V on
transistors against 55 to 99 MHz/V, and the high range's sign at each code, with 26 to 72% of its
size (-67.0 against -92.6 MHz/V at coarse 0). The temperature moves the carrier by 55 kHz/C at
most, 5.8 MHz over the range, and the model gives the slopes within 17 kHz/C except at the low
range's coarse 0, where the transistors' 85 C carrier is that of a growing oscillation (55.0
against 9.8 kHz/C). The model gives the carrier at each point within its error but not the
pushing, which the pushing bench measures on transistors. Runs: ``make model-sweep`` on this
tree's folded extraction (intank_core.spice).

Supply spur
-----------

The supply_spur row takes the model's spur from the pushing bench's three runs. ``make ripple``
runs the transistors with 2 mVpp at 2 MHz on vdd for 1.2 us at each corner and reads both
sidebands beside the model's, on the page Supply ripple on transistors. The gate bias is still settling during that run,
and the carrier's drift puts sidebands of its own at 2 MHz, -51 dBc at typical and -39 dBc at
fast_hot in a run without the ripple. Read alone, the ripple run at fast_hot would give -35.8 dBc
on the lower sideband, over the specification's -36 dBc, from the drift rather than the ripple.
We therefore take the difference of the two runs' fitted sideband phasors.

=========== =============== =============== =============== ===============
Corner      Lower, ripple   Lower, model    Upper, ripple   Upper, model
=========== =============== =============== =============== ===============
typical     -49.9           -50.7           -53.8           -71.6
slow_cold   -48.2           -50.0           -52.0           -76.5
fast_hot    -44.9           -44.5           -49.1           -48.6
=========== =============== =============== =============== ===============

Sidebands in dBc, from ``make ripple`` (schematic) and, for the model, from the pushing runs at
the same code in the same bench. On the lower sideband, which sets the spur, the model stays within
1.8 dB of the transistors and reads low by that much at slow_cold. The model takes FM and AM in
phase, so that they cancel on the upper side. The transistors leave the upper sideband 18 and
25 dB above that cancellation at typical and slow_cold, still under the lower one, and agree with
it within 0.5 dB at fast_hot.

Phase noise
-----------

The phase_noise row is an estimate, and the noise bench prints it as one. It adds two parts:

- the tank's noise, Leeson's formula with the equivalent noise current at the gate from .noise at
  the rest point, the gate tank's loaded Q from the model and the model's gate swing
- the FM from the gate bias's noise, K^2 v^2 / (2 fm^2), with gb's noise v^2 at 1 MHz from .noise
  at the rest point and K the carrier's sensitivity to gb

We measure K in two 100 ns transients at the estimate's code, one with 100 nA into gb, which moves
gb by 1.0 to 2.1 mV, and compare them over their last 30 ns.

It leaves out M1's 1/f noise upconverted into the carrier, M1's cyclostationary noise at large
signal, and the gate bias's noise under the swing, which enters only as gb's noise at the rest
point. ngspice has no periodic noise analysis to supply these.

=============================== ============ ============ ============
Figure                          typical      slow_cold    fast_hot
=============================== ============ ============ ============
Code, carrier                   8/15,        6/19,        10/19,
                                2.4401 GHz   2.4358 GHz   2.4352 GHz
Tank part (dBc/Hz)              -125.6       -125.9       -125.2
gb noise at 1 MHz (nV/rtHz)     1.89         1.34         2.85
Sensitivity to gb (MHz/V)       -338         -327         -287
FM part from gb (dBc/Hz)        -126.9       -130.2       -124.7
Estimate at 1 MHz (dBc/Hz)      -123.2       -124.5       -121.9
=============================== ============ ============ ============

Run: the noise bench of the sign-off run in ``.ci/run`` of commit 8678511, extracted layout.
The bench prints the parts as ``pn_tank_dbc_hz``, ``pn_gb_fm_dbc_hz`` and
``gb_sensitivity_mhz_per_v`` beside the row's ``pn_1mhz_dbc_hz``.

CPU of the tuning bench
-----------------------

The model check used to run 32 transients of its own at every corner and run each one that had not
settled again to 200 ns, which at slow_cold were 16 of them. It judged a run settled only if its
amplitude had moved less than 5% across the whole 25 ns window, so a code that settled 10 ns before
the end ran again. It now reads the tuning bench's own transients, runs only the coarse codes that
they miss, and runs again only what has not settled by the rule above. Each run writes its CPU
time to cpu_seconds.txt in its folder. The table gives the whole tuning bench's CPU time, with the
model check's part in brackets.

=========== ====================== ====================== =====================
Corner      Before (check)         After (check)          Change
=========== ====================== ====================== =====================
typical     26.6 min (11.2 min)    17.8 min (3.5 min)     -33%
slow_cold   41.0 min (28.3 min)    20.2 min (9.7 min)     -51%
fast_hot    28.1 min (11.7 min)    17.5 min (3.2 min)     -38%
All three   95.7 min (51.2 min)    55.5 min (16.4 min)    -42%
=========== ====================== ====================== =====================

Before is the last whole ``signoff run signoff/intank.toml`` of the tree before the check read
the tuning bench's transients, and after are the tuning runs above. The tuning bench's own
transients are the same decks in both but for the fixture's ripple source at zero, yet their CPU
time differs by up to 16% between the two runs with the load on the machine. The noise bench grew
by about 1 CPU-min a corner for its gb runs.
