Crossings
=========

We run each block's shortest bench once at four crossings of the specification's ranges
(benches/crossings.toml), with vddl at the same end of its range as vdd:

- cross_ss_cold, slow and cold with the largest passives
- cross_ff_hot_low, fast and hot at 0.45 V
- cross_ss_bcs, slow transistors with the smallest passives at 0.45 V and -20 C, the weakest loop
  with the band pushed up
- cross_ff_wcs, fast transistors with the largest passives at 0.55 V and 85 C, the highest stress
  with the band and the notch pushed down

The small-signal bench stands for the banks and the start-up, and the carrier bench for the
oscillator and the range switch. Every row of those benches is listed with signoff's status,
misses included, and the status names the netlist that signoff simulated. Carriers come from a
4 ps Gear step and read about 3 MHz low. ``make crossings`` writes this page.

=============================  ===============  =========  =======  =============================  ==============================
Case                           Row              Value      Unit     Limit                          Status
=============================  ===============  =========  =======  =============================  ==============================
cross_ss_cold, smallsignal     startup_growth   5.1488     ns       at most 20                     met on the schematic
cross_ss_cold, smallsignal     hd2_notch        -31.263    dB       at most -30                    met on the schematic
cross_ss_cold, smallsignal     tank_hold        2.6705     mS       at least 1                     met on the schematic
cross_ss_cold, smallsignal     hd2_notch_edges  -34.297    dB       at most -30                    met on the schematic
cross_ss_cold, carrier         carrier_at_2g44  2.4389     GHz      at least 2.435, at most 2.445  met on the schematic
cross_ss_cold, carrier         pout_high        -0.31552   dBm      at least -3                    met on the schematic
cross_ss_cold, carrier         pdc_high         4.1091     mW       at most 8                      met on the schematic
cross_ss_cold, carrier         hd2              -43.65     dBc      at most -40                    met on the schematic
cross_ss_cold, carrier         vgs_peak         0.91164    V        at most 1.2                    met on the schematic
cross_ss_cold, carrier         vgd_peak         0.83416    V        at most 1.2                    met on the schematic
cross_ss_cold, carrier         hd3              -54.404    dBc      at most -40 (stretch)          met on the schematic (stretch)
cross_ss_cold, carrier         pout_low         -10.316    dBm      at least -12, at most -8       met on the schematic
cross_ss_cold, carrier         efficiency_low   7.5146     %        at least 7                     met on the schematic
cross_ss_cold, carrier         stress_vgs       1.1941     V        at most 1.32                   met on the schematic
cross_ss_cold, carrier         stress_vgd       1.1941     V        at most 1.32                   met on the schematic
cross_ss_cold, carrier         stress_vds       1.0887     V        at most 1.32                   met on the schematic
cross_ss_cold, carrier         stress_vgb       1.1996     V        at most 1.32                   met on the schematic
cross_ss_cold, carrier         vdd_wire         0.61324    mA       at most 1                      met on the schematic
cross_ss_cold, tailbias        tail_stability   81.397     degrees  at least 60                    met on the schematic
cross_ss_cold, tailbias        tail_start       7.1896     us       at most 8                      met on the schematic
cross_ff_hot_low, smallsignal  startup_growth   2.5961     ns       at most 20                     met on the schematic
cross_ff_hot_low, smallsignal  hd2_notch        -32.921    dB       at most -30                    met on the schematic
cross_ff_hot_low, smallsignal  tank_hold        21.501     mS       at least 1                     met on the schematic
cross_ff_hot_low, smallsignal  hd2_notch_edges  -30.558    dB       at most -30                    met on the schematic
cross_ff_hot_low, carrier      carrier_at_2g44  2.4405     GHz      at least 2.435, at most 2.445  met on the schematic
cross_ff_hot_low, carrier      pout_high        -0.1056    dBm      at least -3                    met on the schematic
cross_ff_hot_low, carrier      pdc_high         4.0619     mW       at most 8                      met on the schematic
cross_ff_hot_low, carrier      hd2              -46.836    dBc      at most -40                    met on the schematic
cross_ff_hot_low, carrier      vgs_peak         0.79486    V        at most 1.2                    met on the schematic
cross_ff_hot_low, carrier      vgd_peak         0.79629    V        at most 1.2                    met on the schematic
cross_ff_hot_low, carrier      hd3              -55.073    dBc      at most -40 (stretch)          met on the schematic (stretch)
cross_ff_hot_low, carrier      pout_low         -9.47      dBm      at least -12, at most -8       met on the schematic
cross_ff_hot_low, carrier      efficiency_low   7.6723     %        at least 7                     met on the schematic
cross_ff_hot_low, carrier      stress_vgs       1.1969     V        at most 1.32                   met on the schematic
cross_ff_hot_low, carrier      stress_vgd       1.1969     V        at most 1.32                   met on the schematic
cross_ff_hot_low, carrier      stress_vds       1.0912     V        at most 1.32                   met on the schematic
cross_ff_hot_low, carrier      stress_vgb       1.2021     V        at most 1.32                   met on the schematic
cross_ff_hot_low, carrier      vdd_wire         0.67404    mA       at most 1                      met on the schematic
cross_ff_hot_low, tailbias     tail_stability   82.266     degrees  at least 60                    met on the schematic
cross_ff_hot_low, tailbias     tail_start       2.4933     us       at most 8                      met on the schematic
cross_ss_bcs, smallsignal      startup_growth   2.3029     ns       at most 20                     met on the schematic
cross_ss_bcs, smallsignal      hd2_notch        -33.547    dB       at most -30                    met on the schematic
cross_ss_bcs, smallsignal      tank_hold        1.9946     mS       at least 1                     met on the schematic
cross_ss_bcs, smallsignal      hd2_notch_edges  -33.309    dB       at most -30                    met on the schematic
cross_ss_bcs, carrier          carrier_at_2g44  2.4395     GHz      at least 2.435, at most 2.445  met on the schematic
cross_ss_bcs, carrier          pout_high        0.3214     dBm      at least -3                    met on the schematic
cross_ss_bcs, carrier          pdc_high         4.0181     mW       at most 8                      met on the schematic
cross_ss_bcs, carrier          hd2              -45.784    dBc      at most -40                    met on the schematic
cross_ss_bcs, carrier          vgs_peak         0.95575    V        at most 1.2                    met on the schematic
cross_ss_bcs, carrier          vgd_peak         0.89943    V        at most 1.2                    met on the schematic
cross_ss_bcs, carrier          hd3              -54.001    dBc      at most -40 (stretch)          met on the schematic (stretch)
cross_ss_bcs, carrier          pout_low         -7.6667    dBm      at least -12, at most -8       missed on the schematic
cross_ss_bcs, carrier          efficiency_low   10.966     %        at least 7                     met on the schematic
cross_ss_bcs, carrier          stress_vgs       1.1995     V        at most 1.32                   met on the schematic
cross_ss_bcs, carrier          stress_vgd       1.1995     V        at most 1.32                   met on the schematic
cross_ss_bcs, carrier          stress_vds       1.0907     V        at most 1.32                   met on the schematic
cross_ss_bcs, carrier          stress_vgb       1.2066     V        at most 1.32                   met on the schematic
cross_ss_bcs, carrier          vdd_wire         0.70557    mA       at most 1                      met on the schematic
cross_ss_bcs, tailbias         tail_stability   81.717     degrees  at least 60                    met on the schematic
cross_ss_bcs, tailbias         tail_start       3.9574     us       at most 8                      met on the schematic
cross_ff_wcs, smallsignal      startup_growth              ns       at most 20                     not measured
cross_ff_wcs, smallsignal      hd2_notch                   dB       at most -30                    not measured
cross_ff_wcs, smallsignal      tank_hold                   mS       at least 1                     not measured
cross_ff_wcs, smallsignal      hd2_notch_edges             dB       at most -30                    not measured
cross_ff_wcs, carrier          carrier_at_2g44  2.438      GHz      at least 2.435, at most 2.445  met on the schematic
cross_ff_wcs, carrier          pout_high        1.8425     dBm      at least -3                    met on the schematic
cross_ff_wcs, carrier          pdc_high         6.5367     mW       at most 8                      met on the schematic
cross_ff_wcs, carrier          hd2              -45.939    dBc      at most -40                    met on the schematic
cross_ff_wcs, carrier          vgs_peak         0.85867    V        at most 1.2                    met on the schematic
cross_ff_wcs, carrier          vgd_peak         1.0731     V        at most 1.2                    met on the schematic
cross_ff_wcs, carrier          hd3              -53.418    dBc      at most -40 (stretch)          met on the schematic (stretch)
cross_ff_wcs, carrier          pout_low         -55.388    dBm      at least -12, at most -8       missed on the schematic
cross_ff_wcs, carrier          efficiency_low   0.0002023  %        at least 7                     missed on the schematic
cross_ff_wcs, carrier          stress_vgs       1.3251     V        at most 1.32                   missed on the schematic
cross_ff_wcs, carrier          stress_vgd       1.3251     V        at most 1.32                   missed on the schematic
cross_ff_wcs, carrier          stress_vds       1.3318     V        at most 1.32                   missed on the schematic
cross_ff_wcs, carrier          stress_vgb       1.3252     V        at most 1.32                   missed on the schematic
cross_ff_wcs, carrier          vdd_wire         0.78137    mA       at most 1                      met on the schematic
cross_ff_wcs, tailbias         tail_stability   81.99      degrees  at least 60                    met on the schematic
cross_ff_wcs, tailbias         tail_start       4.4175     us       at most 8                      met on the schematic
=============================  ===============  =========  =======  =============================  ==============================

Runs:

- cross_ss_cold, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_cold --samples 0 -j 3 --out build/records/crossing_cross_ss_cold_smallsignal``
- cross_ss_cold, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_cold --samples 0 -j 3 --out build/records/crossing_cross_ss_cold_carrier``
- cross_ss_cold, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_cold --samples 0 -j 3 --out build/records/crossing_cross_ss_cold_tailbias``
- cross_ff_hot_low, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_hot_low --samples 0 -j 3 --out build/records/crossing_cross_ff_hot_low_smallsignal``
- cross_ff_hot_low, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_hot_low --samples 0 -j 3 --out build/records/crossing_cross_ff_hot_low_carrier``
- cross_ff_hot_low, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_hot_low --samples 0 -j 3 --out build/records/crossing_cross_ff_hot_low_tailbias``
- cross_ss_bcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_bcs --samples 0 -j 3 --out build/records/crossing_cross_ss_bcs_smallsignal``
- cross_ss_bcs, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_bcs --samples 0 -j 3 --out build/records/crossing_cross_ss_bcs_carrier``
- cross_ss_bcs, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_bcs --samples 0 -j 3 --out build/records/crossing_cross_ss_bcs_tailbias``
- cross_ff_wcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_wcs --samples 0 -j 3 --out build/records/crossing_cross_ff_wcs_smallsignal``
- cross_ff_wcs, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_wcs --samples 0 -j 3 --out build/records/crossing_cross_ff_wcs_carrier``
- cross_ff_wcs, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_wcs --samples 0 -j 3 --out build/records/crossing_cross_ff_wcs_tailbias``
