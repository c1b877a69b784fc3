vdd bond-wire range
===================

We run the carrier bench with the vdd bond wire at both ends of its range, 0.5 and 2 nH with the
bench's 0.5 ohm, at the slow and fast corners. Every row of the carrier bench is listed against
its limit with signoff's status, misses included, and the status names the netlist that signoff
simulated (the schematic, or the configured extraction). Carriers come from a 4 ps Gear step and
read about 3 MHz low. ``make bondwire`` writes this page.

=================  ===============  ========  ====  =============================  ==============================
Case               Row              Value     Unit  Limit                          Status
=================  ===============  ========  ====  =============================  ==============================
slow_cold, 0.5 nH  carrier_at_2g44  2.439     GHz   at least 2.435, at most 2.445  met on the schematic
slow_cold, 0.5 nH  pout_high        -0.31611  dBm   at least -3                    met on the schematic
slow_cold, 0.5 nH  pdc_high         4.1091    mW    at most 8                      met on the schematic
slow_cold, 0.5 nH  hd2              -43.644   dBc   at most -40                    met on the schematic
slow_cold, 0.5 nH  vgs_peak         0.91143   V     at most 1.2                    met on the schematic
slow_cold, 0.5 nH  vgd_peak         0.83387   V     at most 1.2                    met on the schematic
slow_cold, 0.5 nH  hd3              -54.417   dBc   at most -40 (stretch)          met on the schematic (stretch)
slow_cold, 0.5 nH  pout_low         -10.324   dBm   at least -12, at most -8       met on the schematic
slow_cold, 0.5 nH  efficiency_low   7.501     %     at least 7                     met on the schematic
slow_cold, 0.5 nH  stress_vgs       1.1941    V     at most 1.32                   met on the schematic
slow_cold, 0.5 nH  stress_vgd       1.1941    V     at most 1.32                   met on the schematic
slow_cold, 0.5 nH  stress_vds       1.0886    V     at most 1.32                   met on the schematic
slow_cold, 0.5 nH  stress_vgb       1.1996    V     at most 1.32                   met on the schematic
slow_cold, 0.5 nH  vdd_wire         1.2688    mA    at most 1                      missed on the schematic
slow_cold, 2 nH    carrier_at_2g44  2.4389    GHz   at least 2.435, at most 2.445  met on the schematic
slow_cold, 2 nH    pout_high        -0.31561  dBm   at least -3                    met on the schematic
slow_cold, 2 nH    pdc_high         4.1088    mW    at most 8                      met on the schematic
slow_cold, 2 nH    hd2              -43.653   dBc   at most -40                    met on the schematic
slow_cold, 2 nH    vgs_peak         0.91173   V     at most 1.2                    met on the schematic
slow_cold, 2 nH    vgd_peak         0.83427   V     at most 1.2                    met on the schematic
slow_cold, 2 nH    hd3              -54.4     dBc   at most -40 (stretch)          met on the schematic (stretch)
slow_cold, 2 nH    pout_low         -10.312   dBm   at least -12, at most -8       met on the schematic
slow_cold, 2 nH    efficiency_low   7.5209    %     at least 7                     met on the schematic
slow_cold, 2 nH    stress_vgs       1.1941    V     at most 1.32                   met on the schematic
slow_cold, 2 nH    stress_vgd       1.1941    V     at most 1.32                   met on the schematic
slow_cold, 2 nH    stress_vds       1.0887    V     at most 1.32                   met on the schematic
slow_cold, 2 nH    stress_vgb       1.1996    V     at most 1.32                   met on the schematic
slow_cold, 2 nH    vdd_wire         0.30144   mA    at most 1                      met on the schematic
fast_hot, 0.5 nH   carrier_at_2g44  2.4385    GHz   at least 2.435, at most 2.445  met on the schematic
fast_hot, 0.5 nH   pout_high        2.2805    dBm   at least -3                    met on the schematic
fast_hot, 0.5 nH   pdc_high         6.2368    mW    at most 8                      met on the schematic
fast_hot, 0.5 nH   hd2              -45.654   dBc   at most -40                    met on the schematic
fast_hot, 0.5 nH   vgs_peak         0.89819   V     at most 1.2                    met on the schematic
fast_hot, 0.5 nH   vgd_peak         1.1348    V     at most 1.2                    met on the schematic
fast_hot, 0.5 nH   hd3              -54.84    dBc   at most -40 (stretch)          met on the schematic (stretch)
fast_hot, 0.5 nH   pout_low         -8.3918   dBm   at least -12, at most -8       met on the schematic
fast_hot, 0.5 nH   efficiency_low   7.9661    %     at least 7                     met on the schematic
fast_hot, 0.5 nH   stress_vgs       1.3255    V     at most 1.32                   missed on the schematic
fast_hot, 0.5 nH   stress_vgd       1.3255    V     at most 1.32                   missed on the schematic
fast_hot, 0.5 nH   stress_vds       1.3341    V     at most 1.32                   missed on the schematic
fast_hot, 0.5 nH   stress_vgb       1.3263    V     at most 1.32                   missed on the schematic
fast_hot, 0.5 nH   vdd_wire         1.8292    mA    at most 1                      missed on the schematic
fast_hot, 2 nH     carrier_at_2g44  2.4406    GHz   at least 2.435, at most 2.445  met on the schematic
fast_hot, 2 nH     pout_high        2.2799    dBm   at least -3                    met on the schematic
fast_hot, 2 nH     pdc_high         6.2378    mW    at most 8                      met on the schematic
fast_hot, 2 nH     hd2              -45.731   dBc   at most -40                    met on the schematic
fast_hot, 2 nH     vgs_peak         0.89867   V     at most 1.2                    met on the schematic
fast_hot, 2 nH     vgd_peak         1.1354    V     at most 1.2                    met on the schematic
fast_hot, 2 nH     hd3              -54.854   dBc   at most -40 (stretch)          met on the schematic (stretch)
fast_hot, 2 nH     pout_low         -8.3884   dBm   at least -12, at most -8       met on the schematic
fast_hot, 2 nH     efficiency_low   7.9713    %     at least 7                     met on the schematic
fast_hot, 2 nH     stress_vgs       1.3254    V     at most 1.32                   missed on the schematic
fast_hot, 2 nH     stress_vgd       1.3254    V     at most 1.32                   missed on the schematic
fast_hot, 2 nH     stress_vds       1.3341    V     at most 1.32                   missed on the schematic
fast_hot, 2 nH     stress_vgb       1.3263    V     at most 1.32                   missed on the schematic
fast_hot, 2 nH     vdd_wire         0.42849   mA    at most 1                      met on the schematic
=================  ===============  ========  ====  =============================  ==============================

Runs:

- slow_cold, 0.5 nH: ``signoff sim signoff/intank.toml carrier --corner slow_cold --samples 0 -j 3 --out build/records/bondwire_slow_cold_0.5nh --at lbond=0.5e-9``
- slow_cold, 2 nH: ``signoff sim signoff/intank.toml carrier --corner slow_cold --samples 0 -j 3 --out build/records/bondwire_slow_cold_2nh --at lbond=2e-9``
- fast_hot, 0.5 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 3 --out build/records/bondwire_fast_hot_0.5nh --at lbond=0.5e-9``
- fast_hot, 2 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 3 --out build/records/bondwire_fast_hot_2nh --at lbond=2e-9``
