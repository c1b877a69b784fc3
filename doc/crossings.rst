Crossings
=========

Each block's shortest bench run once at the crossings of the specification's ranges, from
benches/crossings.toml: slow and cold with the largest passives (cross_ss_cold), fast and
hot at 0.45 V (cross_ff_hot_low), slow transistors with the smallest passives at 0.45 V and
-20 C (cross_ss_bcs, the weakest loop with the band pushed up), and fast transistors with
the largest passives at 0.55 V and 85 C (cross_ff_wcs, the highest stress with the band and
the notch pushed down). vddl follows vdd to its own end of the range. The small-signal bench
stands for the banks and the start-up, the carrier bench for the oscillator and the range
switch. Every row of those benches is listed with signoff's status, misses included, and the
status names the netlist that signoff simulated. This page is written by ``make crossings``.
Carriers come from a 4 ps Gear step and read about 3 MHz low.

=========================  ===============  =======  ====  ===========  =======================
Case                       Row              Value    Unit  Limit        Status
=========================  ===============  =======  ====  ===========  =======================
cross_ss_bcs, smallsignal  startup_growth   3.3615   ns    at most 20   met on the schematic
cross_ss_bcs, smallsignal  hd2_notch        -27.705  dB    at most -30  missed on the schematic
cross_ss_bcs, smallsignal  tank_hold        1.9312   mS    at least 1   met on the schematic
cross_ss_bcs, smallsignal  hd2_notch_edges  -25.795  dB    at most -30  missed on the schematic
=========================  ===============  =======  ====  ===========  =======================

Not run in this record: cross_ss_cold, smallsignal; cross_ss_cold, carrier; cross_ff_hot_low, smallsignal; cross_ff_hot_low, carrier; cross_ss_bcs, carrier; cross_ff_wcs, smallsignal; cross_ff_wcs, carrier.

Runs:

- cross_ss_bcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_bcs --samples 0 -j 3 --out build/records/crossing_cross_ss_bcs_smallsignal``
