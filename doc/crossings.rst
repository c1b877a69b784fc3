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

=============================  ===================  ========  =======  =============================  ================
Case                           Row                  Value     Unit     Limit                          Status
=============================  ===================  ========  =======  =============================  ================
cross_ss_cold, smallsignal     startup_growth       12.02     ns       at most 20                     met
cross_ss_cold, smallsignal     hd2_notch            -33.195   dB       at most -30                    met
cross_ss_cold, smallsignal     tank_hold            2.4204    mS       at least 1                     met
cross_ss_cold, smallsignal     hd2_notch_edges      -30.529   dB       at most -30                    met
cross_ss_cold, smallsignal     gb_supply_rejection  -43.695   dB       at most -30                    met
cross_ss_cold, carrier         carrier_at_2g44      2.4398    GHz      at least 2.435, at most 2.445  met
cross_ss_cold, carrier         pout_high            -0.26811  dBm      at least -3                    met
cross_ss_cold, carrier         pdc_high             3.8206    mW       at most 8                      met
cross_ss_cold, carrier         hd2                  -50.771   dBc      at most -40                    met
cross_ss_cold, carrier         vgs_peak             0.93508   V        at most 1.2                    met
cross_ss_cold, carrier         vgd_peak             0.90955   V        at most 1.2                    met
cross_ss_cold, carrier         hd3                  -39.702   dBc      at most -40 (stretch)          missed (stretch)
cross_ss_cold, carrier         pout_low             -9.7256   dBm      at least -12, at most -8       met
cross_ss_cold, carrier         efficiency_low       8.3482    %        at least 7                     met
cross_ss_cold, carrier         stress_vgs           1.1947    V        at most 1.32                   met
cross_ss_cold, carrier         stress_vgd           1.1947    V        at most 1.32                   met
cross_ss_cold, carrier         stress_vds           1.06      V        at most 1.32                   met
cross_ss_cold, carrier         stress_vgb           1.201     V        at most 1.32                   met
cross_ss_cold, carrier         vdd_wire             0.50664   mA       at most 1                      met
cross_ss_cold, tailbias        tail_stability       75.701    degrees  at least 60                    met
cross_ss_cold, tailbias        tail_start           7.2722    us       at most 8                      met
cross_ff_hot_low, smallsignal  startup_growth       4.3026    ns       at most 20                     met
cross_ff_hot_low, smallsignal  hd2_notch            -34.222   dB       at most -30                    met
cross_ff_hot_low, smallsignal  tank_hold            20.662    mS       at least 1                     met
cross_ff_hot_low, smallsignal  hd2_notch_edges      -29.779   dB       at most -30                    missed
cross_ff_hot_low, smallsignal  gb_supply_rejection  -41.554   dB       at most -30                    met
cross_ff_hot_low, carrier      carrier_at_2g44      2.4413    GHz      at least 2.435, at most 2.445  met
cross_ff_hot_low, carrier      pout_high            -0.53824  dBm      at least -3                    met
cross_ff_hot_low, carrier      pdc_high             3.4549    mW       at most 8                      met
cross_ff_hot_low, carrier      hd2                  -54.441   dBc      at most -40                    met
cross_ff_hot_low, carrier      vgs_peak             0.7996    V        at most 1.2                    met
cross_ff_hot_low, carrier      vgd_peak             0.8137    V        at most 1.2                    met
cross_ff_hot_low, carrier      hd3                  -42.738   dBc      at most -40 (stretch)          met (stretch)
cross_ff_hot_low, carrier      pout_low             -9.4238   dBm      at least -12, at most -8       met
cross_ff_hot_low, carrier      efficiency_low       7.4642    %        at least 7                     met
cross_ff_hot_low, carrier      stress_vgs           1.1972    V        at most 1.32                   met
cross_ff_hot_low, carrier      stress_vgd           1.1972    V        at most 1.32                   met
cross_ff_hot_low, carrier      stress_vds           1.064     V        at most 1.32                   met
cross_ff_hot_low, carrier      stress_vgb           1.2026    V        at most 1.32                   met
cross_ff_hot_low, carrier      vdd_wire             0.38506   mA       at most 1                      met
cross_ff_hot_low, tailbias     tail_stability       76.801    degrees  at least 60                    met
cross_ff_hot_low, tailbias     tail_start           2.5309    us       at most 8                      met
cross_ss_bcs, smallsignal      startup_growth       4.1848    ns       at most 20                     met
cross_ss_bcs, smallsignal      hd2_notch            -35.158   dB       at most -30                    met
cross_ss_bcs, smallsignal      tank_hold            1.9258    mS       at least 1                     met
cross_ss_bcs, smallsignal      hd2_notch_edges      -30.96    dB       at most -30                    met
cross_ss_bcs, smallsignal      gb_supply_rejection  -41.818   dB       at most -30                    met
cross_ss_bcs, carrier          carrier_at_2g44      2.4552    GHz      at least 2.435, at most 2.445  missed
cross_ss_bcs, carrier          pout_high            -0.27267  dBm      at least -3                    met
cross_ss_bcs, carrier          pdc_high             3.4191    mW       at most 8                      met
cross_ss_bcs, carrier          hd2                  -56.258   dBc      at most -40                    met
cross_ss_bcs, carrier          vgs_peak             0.94624   V        at most 1.2                    met
cross_ss_bcs, carrier          vgd_peak             0.92616   V        at most 1.2                    met
cross_ss_bcs, carrier          hd3                  -41.717   dBc      at most -40 (stretch)          met (stretch)
cross_ss_bcs, carrier          pout_low             -8.1718   dBm      at least -12, at most -8       met
cross_ss_bcs, carrier          efficiency_low       9.4656    %        at least 7                     met
cross_ss_bcs, carrier          stress_vgs           1.1998    V        at most 1.32                   met
cross_ss_bcs, carrier          stress_vgd           1.1998    V        at most 1.32                   met
cross_ss_bcs, carrier          stress_vds           1.063     V        at most 1.32                   met
cross_ss_bcs, carrier          stress_vgb           1.2072    V        at most 1.32                   met
cross_ss_bcs, carrier          vdd_wire             0.40147   mA       at most 1                      met
cross_ss_bcs, tailbias         tail_stability       76.231    degrees  at least 60                    met
cross_ss_bcs, tailbias         tail_start           4.0147    us       at most 8                      met
cross_ff_wcs, smallsignal      startup_growth       15.542    ns       at most 20                     met
cross_ff_wcs, smallsignal      hd2_notch            -33.866   dB       at most -30                    met
cross_ff_wcs, smallsignal      tank_hold            64.643    mS       at least 1                     met
cross_ff_wcs, smallsignal      hd2_notch_edges      -34.514   dB       at most -30                    met
cross_ff_wcs, smallsignal      gb_supply_rejection  -43.164   dB       at most -30                    met
cross_ff_wcs, carrier          carrier_at_2g44      2.4388    GHz      at least 2.435, at most 2.445  met
cross_ff_wcs, carrier          pout_high            1.7279    dBm      at least -3                    met
cross_ff_wcs, carrier          pdc_high             5.8838    mW       at most 8                      met
cross_ff_wcs, carrier          hd2                  -54.216   dBc      at most -40                    met
cross_ff_wcs, carrier          vgs_peak             0.8494    V        at most 1.2                    met
cross_ff_wcs, carrier          vgd_peak             1.0804    V        at most 1.2                    met
cross_ff_wcs, carrier          hd3                  -40.134   dBc      at most -40 (stretch)          met (stretch)
cross_ff_wcs, carrier          pout_low             -18.035   dBm      at least -12, at most -8       missed
cross_ff_wcs, carrier          efficiency_low       1.0529    %        at least 7                     missed
cross_ff_wcs, carrier          stress_vgs           1.3328    V        at most 1.32                   missed
cross_ff_wcs, carrier          stress_vgd           1.3483    V        at most 1.32                   missed
cross_ff_wcs, carrier          stress_vds           1.2967    V        at most 1.32                   met
cross_ff_wcs, carrier          stress_vgb           1.3486    V        at most 1.32                   missed
cross_ff_wcs, carrier          vdd_wire             0.63545   mA       at most 1                      met
cross_ff_wcs, tailbias         tail_stability       76.352    degrees  at least 60                    met
cross_ff_wcs, tailbias         tail_start           4.4659    us       at most 8                      met
=============================  ===================  ========  =======  =============================  ================

Runs:

- cross_ss_cold, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_cold --samples 0 -j 1 --out build/records/crossing_cross_ss_cold_smallsignal``
- cross_ss_cold, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_cold --samples 0 -j 1 --out build/records/crossing_cross_ss_cold_carrier``
- cross_ss_cold, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_cold --samples 0 -j 1 --out build/records/crossing_cross_ss_cold_tailbias``
- cross_ff_hot_low, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/crossing_cross_ff_hot_low_smallsignal``
- cross_ff_hot_low, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/crossing_cross_ff_hot_low_carrier``
- cross_ff_hot_low, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/crossing_cross_ff_hot_low_tailbias``
- cross_ss_bcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_bcs --samples 0 -j 1 --out build/records/crossing_cross_ss_bcs_smallsignal``
- cross_ss_bcs, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_bcs --samples 0 -j 1 --out build/records/crossing_cross_ss_bcs_carrier``
- cross_ss_bcs, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_bcs --samples 0 -j 1 --out build/records/crossing_cross_ss_bcs_tailbias``
- cross_ff_wcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_wcs --samples 0 -j 1 --out build/records/crossing_cross_ff_wcs_smallsignal``
- cross_ff_wcs, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_wcs --samples 0 -j 1 --out build/records/crossing_cross_ff_wcs_carrier``
- cross_ff_wcs, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_wcs --samples 0 -j 1 --out build/records/crossing_cross_ff_wcs_tailbias``
