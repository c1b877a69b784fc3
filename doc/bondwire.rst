vdd bond-wire range
===================

We run the carrier bench with the vdd bond wire at both ends of its range, 0.5 and 2 nH with the
bench's 0.5 ohm, at the slow and fast corners. Every row of the carrier bench is listed against
its limit with signoff's status, misses included. Each run names the netlist that signoff
simulated, which signoff/intank.toml sets to the drawn core's folded extraction. Carriers come
from a 4 ps Gear step and read about 3 MHz low. ``make bondwire`` writes this page.

=================  =========================  =========  ====  =============================  ================
Case               Row                        Value      Unit  Limit                          Status
=================  =========================  =========  ====  =============================  ================
slow_cold, 0.5 nH  carrier_at_2g44            2.4396     GHz   at least 2.435, at most 2.445  met
slow_cold, 0.5 nH  pout_high                  -0.055098  dBm   at least -3                    met
slow_cold, 0.5 nH  pdc_high                   3.8863     mW    at most 8                      met
slow_cold, 0.5 nH  hd2                        -50.054    dBc   at most -40                    met
slow_cold, 0.5 nH  vgs_peak                   0.97804    V     at most 1.2                    met
slow_cold, 0.5 nH  vgd_peak                   0.95877    V     at most 1.2                    met
slow_cold, 0.5 nH  hd3                        -38.897    dBc   at most -40 (stretch)          missed (stretch)
slow_cold, 0.5 nH  pout_low                   -8.9569    dBm   at least -12, at most -8       met
slow_cold, 0.5 nH  efficiency_low             9.9009     %     at least 7                     met
slow_cold, 0.5 nH  pout_low_lower_edge        -8.8493    dBm   at least -12, at most -8       met
slow_cold, 0.5 nH  efficiency_low_lower_edge  10.092     %     at least 7                     met
slow_cold, 0.5 nH  pout_low_upper_edge        -9.7165    dBm   at least -12, at most -8       met
slow_cold, 0.5 nH  efficiency_low_upper_edge  8.3592     %     at least 7                     met
slow_cold, 0.5 nH  stress_vgs                 1.1961     V     at most 1.32                   met
slow_cold, 0.5 nH  stress_vgd                 1.1961     V     at most 1.32                   met
slow_cold, 0.5 nH  stress_vds                 1.0609     V     at most 1.32                   met
slow_cold, 0.5 nH  stress_vgb                 1.2024     V     at most 1.32                   met
slow_cold, 0.5 nH  vdd_wire                   1.0503     mA    at most 1                      missed
slow_cold, 2 nH    carrier_at_2g44            2.4397     GHz   at least 2.435, at most 2.445  met
slow_cold, 2 nH    pout_high                  -0.050193  dBm   at least -3                    met
slow_cold, 2 nH    pdc_high                   3.8916     mW    at most 8                      met
slow_cold, 2 nH    hd2                        -50.037    dBc   at most -40                    met
slow_cold, 2 nH    vgs_peak                   0.97864    V     at most 1.2                    met
slow_cold, 2 nH    vgd_peak                   0.9594     V     at most 1.2                    met
slow_cold, 2 nH    hd3                        -38.886    dBc   at most -40 (stretch)          missed (stretch)
slow_cold, 2 nH    pout_low                   -8.9675    dBm   at least -12, at most -8       met
slow_cold, 2 nH    efficiency_low             9.8771     %     at least 7                     met
slow_cold, 2 nH    pout_low_lower_edge        -8.8545    dBm   at least -12, at most -8       met
slow_cold, 2 nH    efficiency_low_lower_edge  10.08      %     at least 7                     met
slow_cold, 2 nH    pout_low_upper_edge        -9.74      dBm   at least -12, at most -8       met
slow_cold, 2 nH    efficiency_low_upper_edge  8.314      %     at least 7                     met
slow_cold, 2 nH    stress_vgs                 1.1961     V     at most 1.32                   met
slow_cold, 2 nH    stress_vgd                 1.1961     V     at most 1.32                   met
slow_cold, 2 nH    stress_vds                 1.0609     V     at most 1.32                   met
slow_cold, 2 nH    stress_vgb                 1.2024     V     at most 1.32                   met
slow_cold, 2 nH    vdd_wire                   0.25791    mA    at most 1                      met
fast_hot, 0.5 nH   carrier_at_2g44            2.4396     GHz   at least 2.435, at most 2.445  met
fast_hot, 0.5 nH   pout_high                  1.7897     dBm   at least -3                    met
fast_hot, 0.5 nH   pdc_high                   5.2631     mW    at most 8                      met
fast_hot, 0.5 nH   hd2                        -51.615    dBc   at most -40                    met
fast_hot, 0.5 nH   vgs_peak                   0.94135    V     at most 1.2                    met
fast_hot, 0.5 nH   vgd_peak                   1.1904     V     at most 1.2                    met
fast_hot, 0.5 nH   hd3                        -41.497    dBc   at most -40 (stretch)          met (stretch)
fast_hot, 0.5 nH   pout_low                   -8.4956    dBm   at least -12, at most -8       met
fast_hot, 0.5 nH   efficiency_low             7.4394     %     at least 7                     met
fast_hot, 0.5 nH   pout_low_lower_edge        -9.0871    dBm   at least -12, at most -8       met
fast_hot, 0.5 nH   efficiency_low_lower_edge  6.4945     %     at least 7                     missed
fast_hot, 0.5 nH   pout_low_upper_edge        -8.0457    dBm   at least -12, at most -8       met
fast_hot, 0.5 nH   efficiency_low_upper_edge  8.293      %     at least 7                     met
fast_hot, 0.5 nH   stress_vgs                 1.3093     V     at most 1.32                   met
fast_hot, 0.5 nH   stress_vgd                 1.3093     V     at most 1.32                   met
fast_hot, 0.5 nH   stress_vds                 1.2944     V     at most 1.32                   met
fast_hot, 0.5 nH   stress_vgb                 1.3099     V     at most 1.32                   met
fast_hot, 0.5 nH   vdd_wire                   1.021      mA    at most 1                      missed
fast_hot, 2 nH     carrier_at_2g44            2.4396     GHz   at least 2.435, at most 2.445  met
fast_hot, 2 nH     pout_high                  1.7926     dBm   at least -3                    met
fast_hot, 2 nH     pdc_high                   5.267      mW    at most 8                      met
fast_hot, 2 nH     hd2                        -51.671    dBc   at most -40                    met
fast_hot, 2 nH     vgs_peak                   0.94153    V     at most 1.2                    met
fast_hot, 2 nH     vgd_peak                   1.1904     V     at most 1.2                    met
fast_hot, 2 nH     hd3                        -41.494    dBc   at most -40 (stretch)          met (stretch)
fast_hot, 2 nH     pout_low                   -8.4951    dBm   at least -12, at most -8       met
fast_hot, 2 nH     efficiency_low             7.4403     %     at least 7                     met
fast_hot, 2 nH     pout_low_lower_edge        -9.0869    dBm   at least -12, at most -8       met
fast_hot, 2 nH     efficiency_low_lower_edge  6.4946     %     at least 7                     missed
fast_hot, 2 nH     pout_low_upper_edge        -8.0452    dBm   at least -12, at most -8       met
fast_hot, 2 nH     efficiency_low_upper_edge  8.2935     %     at least 7                     met
fast_hot, 2 nH     stress_vgs                 1.3093     V     at most 1.32                   met
fast_hot, 2 nH     stress_vgd                 1.3093     V     at most 1.32                   met
fast_hot, 2 nH     stress_vds                 1.2944     V     at most 1.32                   met
fast_hot, 2 nH     stress_vgb                 1.3099     V     at most 1.32                   met
fast_hot, 2 nH     vdd_wire                   0.24777    mA    at most 1                      met
=================  =========================  =========  ====  =============================  ================

Runs:

- slow_cold, 0.5 nH: ``signoff sim signoff/intank.toml carrier --corner slow_cold --samples 0 -j 1 --out build/records/bondwire_slow_cold_0.5nh --at lbond=0.5e-9``, netlist intank_core.spice
- slow_cold, 2 nH: ``signoff sim signoff/intank.toml carrier --corner slow_cold --samples 0 -j 1 --out build/records/bondwire_slow_cold_2nh --at lbond=2e-9``, netlist intank_core.spice
- fast_hot, 0.5 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 1 --out build/records/bondwire_fast_hot_0.5nh --at lbond=0.5e-9``, netlist intank_core.spice
- fast_hot, 2 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 1 --out build/records/bondwire_fast_hot_2nh --at lbond=2e-9``, netlist intank_core.spice
