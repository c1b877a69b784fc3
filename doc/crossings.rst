Crossings
=========

We run each block's shortest bench once at six crossings of the specification's ranges
(benches/crossings.toml), with vddl at the same end of its range as vdd:

- cross_ss_cold, slow and cold with the largest passives
- cross_ff_hot_low, fast and hot at 0.45 V
- cross_ss_bcs, slow transistors with the smallest passives at 0.45 V and -20 C, the weakest loop
  with the band pushed up
- cross_ff_wcs, fast transistors with the largest passives at 0.55 V and 85 C, the highest stress
  with the band and the notch pushed down
- cross_ss_hot, slow transistors with the largest passives at 0.45 V and 85 C, the weakest low range
- cross_ff_cold, fast transistors with the smallest passives at 0.55 V and -20 C, the strongest low range

The small-signal bench stands for the banks and the start-up, and the carrier bench for the
oscillator and the range switch. Every row of those benches is listed with signoff's status,
misses included, and the status names the netlist that signoff simulated. Carriers come from a
4 ps Gear step and read about 3 MHz low. ``make crossings`` writes this page.

======================  =========================  =======  ====  =============================  =============
Case                    Row                        Value    Unit  Limit                          Status
======================  =========================  =======  ====  =============================  =============
cross_ss_hot, carrier   carrier_at_2g44            2.439    GHz   at least 2.435, at most 2.445  met
cross_ss_hot, carrier   pout_high                  -1.1792  dBm   at least -3                    met
cross_ss_hot, carrier   pdc_high                   3.5438   mW    at most 8                      met
cross_ss_hot, carrier   hd2                        -50.928  dBc   at most -40                    met
cross_ss_hot, carrier   vgs_peak                   0.85812  V     at most 1.2                    met
cross_ss_hot, carrier   vgd_peak                   0.81693  V     at most 1.2                    met
cross_ss_hot, carrier   hd3                        -40.988  dBc   at most -40 (stretch)          met (stretch)
cross_ss_hot, carrier   pout_low                   -11.481  dBm   at least -12, at most -8       met
cross_ss_hot, carrier   efficiency_low             5.7251   %     at least 7                     missed
cross_ss_hot, carrier   pout_low_lower_edge        -10.594  dBm   at least -12, at most -8       met
cross_ss_hot, carrier   efficiency_low_lower_edge  6.9799   %     at least 7                     missed
cross_ss_hot, carrier   pout_low_upper_edge        -21.29   dBm   at least -12, at most -8       missed
cross_ss_hot, carrier   efficiency_low_upper_edge  0.60508  %     at least 7                     missed
cross_ss_hot, carrier   stress_vgs                 1.1927   V     at most 1.32                   met
cross_ss_hot, carrier   stress_vgd                 1.1927   V     at most 1.32                   met
cross_ss_hot, carrier   stress_vds                 1.0601   V     at most 1.32                   met
cross_ss_hot, carrier   stress_vgb                 1.1994   V     at most 1.32                   met
cross_ss_hot, carrier   vdd_wire                   0.45871  mA    at most 1                      met
cross_ff_cold, carrier  carrier_at_2g44            2.4393   GHz   at least 2.435, at most 2.445  met
cross_ff_cold, carrier  pout_high                  2.2907   dBm   at least -3                    met
cross_ff_cold, carrier  pdc_high                   5.4068   mW    at most 8                      met
cross_ff_cold, carrier  hd2                        -50.455  dBc   at most -40                    met
cross_ff_cold, carrier  vgs_peak                   1.056    V     at most 1.2                    met
cross_ff_cold, carrier  vgd_peak                   1.2223   V     at most 1.2                    missed
cross_ff_cold, carrier  hd3                        -40.817  dBc   at most -40 (stretch)          met (stretch)
cross_ff_cold, carrier  pout_low                   -7.8357  dBm   at least -12, at most -8       missed
cross_ff_cold, carrier  efficiency_low             8.424    %     at least 7                     met
cross_ff_cold, carrier  pout_low_lower_edge        -8.3585  dBm   at least -12, at most -8       met
cross_ff_cold, carrier  efficiency_low_lower_edge  7.4457   %     at least 7                     met
cross_ff_cold, carrier  pout_low_upper_edge        -7.3058  dBm   at least -12, at most -8       missed
cross_ff_cold, carrier  efficiency_low_upper_edge  9.5266   %     at least 7                     met
cross_ff_cold, carrier  stress_vgs                 1.3206   V     at most 1.32                   missed
cross_ff_cold, carrier  stress_vgd                 1.3206   V     at most 1.32                   missed
cross_ff_cold, carrier  stress_vds                 1.2952   V     at most 1.32                   met
cross_ff_cold, carrier  stress_vgb                 1.3251   V     at most 1.32                   missed
cross_ff_cold, carrier  vdd_wire                   0.528    mA    at most 1                      met
======================  =========================  =======  ====  =============================  =============

Not run in this record: cross_ss_cold, smallsignal; cross_ss_cold, carrier; cross_ss_cold, tailbias; cross_ff_hot_low, smallsignal; cross_ff_hot_low, carrier; cross_ff_hot_low, tailbias; cross_ss_bcs, smallsignal; cross_ss_bcs, carrier; cross_ss_bcs, tailbias; cross_ff_wcs, smallsignal; cross_ff_wcs, carrier; cross_ff_wcs, tailbias; cross_ss_hot, smallsignal; cross_ss_hot, tailbias; cross_ff_cold, smallsignal; cross_ff_cold, tailbias.

Runs:

- cross_ss_hot, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_hot --samples 0 -j 1 --out build/records/crossing_cross_ss_hot_carrier``
- cross_ff_cold, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_cold --samples 0 -j 1 --out build/records/crossing_cross_ff_cold_carrier``
