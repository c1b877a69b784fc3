vdd bond-wire range
===================

We run the carrier bench with the vdd bond wire at both ends of its range, 0.5 and 2 nH with the
bench's 0.5 ohm, at the slow and fast corners. Every row of the carrier bench is listed against
its limit with signoff's status, misses included, and the status names the netlist that signoff
simulated (the schematic, or the configured extraction). Carriers come from a 4 ps Gear step and
read about 3 MHz low. ``make bondwire`` writes this page.

=================  ===============  ========  ====  =============================  ================
Case               Row              Value     Unit  Limit                          Status
=================  ===============  ========  ====  =============================  ================
slow_cold, 0.5 nH  carrier_at_2g44  2.4397    GHz   at least 2.435, at most 2.445  met
slow_cold, 0.5 nH  pout_high        -0.27178  dBm   at least -3                    met
slow_cold, 0.5 nH  pdc_high         3.8171    mW    at most 8                      met
slow_cold, 0.5 nH  hd2              -50.78    dBc   at most -40                    met
slow_cold, 0.5 nH  vgs_peak         0.9347    V     at most 1.2                    met
slow_cold, 0.5 nH  vgd_peak         0.90914   V     at most 1.2                    met
slow_cold, 0.5 nH  hd3              -39.711   dBc   at most -40 (stretch)          missed (stretch)
slow_cold, 0.5 nH  pout_low         -9.7147   dBm   at least -12, at most -8       met
slow_cold, 0.5 nH  efficiency_low   8.3691    %     at least 7                     met
slow_cold, 0.5 nH  stress_vgs       1.1947    V     at most 1.32                   met
slow_cold, 0.5 nH  stress_vgd       1.1947    V     at most 1.32                   met
slow_cold, 0.5 nH  stress_vds       1.06      V     at most 1.32                   met
slow_cold, 0.5 nH  stress_vgb       1.201     V     at most 1.32                   met
slow_cold, 0.5 nH  vdd_wire         1.0251    mA    at most 1                      missed
slow_cold, 2 nH    carrier_at_2g44  2.4398    GHz   at least 2.435, at most 2.445  met
slow_cold, 2 nH    pout_high        -0.26633  dBm   at least -3                    met
slow_cold, 2 nH    pdc_high         3.8224    mW    at most 8                      met
slow_cold, 2 nH    hd2              -50.765   dBc   at most -40                    met
slow_cold, 2 nH    vgs_peak         0.93528   V     at most 1.2                    met
slow_cold, 2 nH    vgd_peak         0.90977   V     at most 1.2                    met
slow_cold, 2 nH    hd3              -39.698   dBc   at most -40 (stretch)          missed (stretch)
slow_cold, 2 nH    pout_low         -9.7313   dBm   at least -12, at most -8       met
slow_cold, 2 nH    efficiency_low   8.3375    %     at least 7                     met
slow_cold, 2 nH    stress_vgs       1.1947    V     at most 1.32                   met
slow_cold, 2 nH    stress_vgd       1.1947    V     at most 1.32                   met
slow_cold, 2 nH    stress_vds       1.06      V     at most 1.32                   met
slow_cold, 2 nH    stress_vgb       1.201     V     at most 1.32                   met
slow_cold, 2 nH    vdd_wire         0.25175   mA    at most 1                      met
fast_hot, 0.5 nH   carrier_at_2g44  2.4407    GHz   at least 2.435, at most 2.445  met
fast_hot, 0.5 nH   pout_high        1.8149    dBm   at least -3                    met
fast_hot, 0.5 nH   pdc_high         5.2612    mW    at most 8                      met
fast_hot, 0.5 nH   hd2              -51.561   dBc   at most -40                    met
fast_hot, 0.5 nH   vgs_peak         0.94754   V     at most 1.2                    met
fast_hot, 0.5 nH   vgd_peak         1.1974    V     at most 1.2                    met
fast_hot, 0.5 nH   hd3              -41.421   dBc   at most -40 (stretch)          met (stretch)
fast_hot, 0.5 nH   pout_low         -8.5989   dBm   at least -12, at most -8       met
fast_hot, 0.5 nH   efficiency_low   7.2831    %     at least 7                     met
fast_hot, 0.5 nH   stress_vgs       1.3247    V     at most 1.32                   missed
fast_hot, 0.5 nH   stress_vgd       1.3247    V     at most 1.32                   missed
fast_hot, 0.5 nH   stress_vds       1.3014    V     at most 1.32                   met
fast_hot, 0.5 nH   stress_vgb       1.3381    V     at most 1.32                   missed
fast_hot, 0.5 nH   vdd_wire         1.0256    mA    at most 1                      missed
fast_hot, 2 nH     carrier_at_2g44  2.4408    GHz   at least 2.435, at most 2.445  met
fast_hot, 2 nH     pout_high        1.8177    dBm   at least -3                    met
fast_hot, 2 nH     pdc_high         5.2648    mW    at most 8                      met
fast_hot, 2 nH     hd2              -51.596   dBc   at most -40                    met
fast_hot, 2 nH     vgs_peak         0.94773   V     at most 1.2                    met
fast_hot, 2 nH     vgd_peak         1.1976    V     at most 1.2                    met
fast_hot, 2 nH     hd3              -41.412   dBc   at most -40 (stretch)          met (stretch)
fast_hot, 2 nH     pout_low         -8.5985   dBm   at least -12, at most -8       met
fast_hot, 2 nH     efficiency_low   7.2839    %     at least 7                     met
fast_hot, 2 nH     stress_vgs       1.3247    V     at most 1.32                   missed
fast_hot, 2 nH     stress_vgd       1.3247    V     at most 1.32                   missed
fast_hot, 2 nH     stress_vds       1.3014    V     at most 1.32                   met
fast_hot, 2 nH     stress_vgb       1.3381    V     at most 1.32                   missed
fast_hot, 2 nH     vdd_wire         0.24889   mA    at most 1                      met
=================  ===============  ========  ====  =============================  ================

Runs:

- slow_cold, 0.5 nH: ``signoff sim signoff/intank.toml carrier --corner slow_cold --samples 0 -j 1 --out build/records/bondwire_slow_cold_0.5nh --at lbond=0.5e-9``
- slow_cold, 2 nH: ``signoff sim signoff/intank.toml carrier --corner slow_cold --samples 0 -j 1 --out build/records/bondwire_slow_cold_2nh --at lbond=2e-9``
- fast_hot, 0.5 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 1 --out build/records/bondwire_fast_hot_0.5nh --at lbond=0.5e-9``
- fast_hot, 2 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 1 --out build/records/bondwire_fast_hot_2nh --at lbond=2e-9``
