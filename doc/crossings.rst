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

The small-signal bench stands for the banks and the start-up, the carrier bench for the
oscillator and the range switch, and the tail bias bench for the tail reference's loop and its
start. Every row of those benches is listed with signoff's status, misses included. Each run
names the netlist that signoff simulated, which signoff/intank.toml sets to the drawn core's
folded extraction. Carriers come from a 4 ps Gear step and read about 3 MHz low.
``make crossings`` writes this page.

=============================  =========================  ==========  =======  =============================  ================
Case                           Row                        Value       Unit     Limit                          Status
=============================  =========================  ==========  =======  =============================  ================
cross_ss_cold, smallsignal     startup_growth             7.3921      ns       at most 20                     met
cross_ss_cold, smallsignal     hd2_notch                  -33.466     dB       at most -30                    met
cross_ss_cold, smallsignal     tank_hold                  1.939       mS       at least 1                     met
cross_ss_cold, smallsignal     hd2_notch_edges            -30.489     dB       at most -30                    met
cross_ss_cold, smallsignal     gb_supply_rejection        -43.62      dB       at most -30                    met
cross_ss_cold, carrier         carrier_at_2g44            2.4397      GHz      at least 2.435, at most 2.445  met
cross_ss_cold, carrier         pout_high                  -0.051758   dBm      at least -3                    met
cross_ss_cold, carrier         pdc_high                   3.8899      mW       at most 8                      met
cross_ss_cold, carrier         hd2                        -50.043     dBc      at most -40                    met
cross_ss_cold, carrier         vgs_peak                   0.97843     V        at most 1.2                    met
cross_ss_cold, carrier         vgd_peak                   0.95918     V        at most 1.2                    met
cross_ss_cold, carrier         hd3                        -38.89      dBc      at most -40 (stretch)          missed (stretch)
cross_ss_cold, carrier         pout_low                   -8.9639     dBm      at least -12, at most -8       met
cross_ss_cold, carrier         efficiency_low             9.8853      %        at least 7                     met
cross_ss_cold, carrier         pout_low_lower_edge        -8.8526     dBm      at least -12, at most -8       met
cross_ss_cold, carrier         efficiency_low_lower_edge  10.085      %        at least 7                     met
cross_ss_cold, carrier         pout_low_upper_edge        -9.7321     dBm      at least -12, at most -8       met
cross_ss_cold, carrier         efficiency_low_upper_edge  8.3291      %        at least 7                     met
cross_ss_cold, carrier         stress_vgs                 1.1961      V        at most 1.32                   met
cross_ss_cold, carrier         stress_vgd                 1.1961      V        at most 1.32                   met
cross_ss_cold, carrier         stress_vds                 1.0609      V        at most 1.32                   met
cross_ss_cold, carrier         stress_vgb                 1.2024      V        at most 1.32                   met
cross_ss_cold, carrier         vdd_wire                   0.51903     mA       at most 1                      met
cross_ss_cold, tailbias        tail_stability             75.921      degrees  at least 60                    met
cross_ss_cold, tailbias        tail_start                 7.2728      us       at most 8                      met
cross_ff_hot_low, smallsignal  startup_growth             3.5894      ns       at most 20                     met
cross_ff_hot_low, smallsignal  hd2_notch                  -35.001     dB       at most -30                    met
cross_ff_hot_low, smallsignal  tank_hold                  18.66       mS       at least 1                     met
cross_ff_hot_low, smallsignal  hd2_notch_edges            -29.734     dB       at most -30                    missed
cross_ff_hot_low, smallsignal  gb_supply_rejection        -41.535     dB       at most -30                    met
cross_ff_hot_low, carrier      carrier_at_2g44            2.4417      GHz      at least 2.435, at most 2.445  met
cross_ff_hot_low, carrier      pout_high                  -0.515      dBm      at least -3                    met
cross_ff_hot_low, carrier      pdc_high                   3.4581      mW       at most 8                      met
cross_ff_hot_low, carrier      hd2                        -54.218     dBc      at most -40                    met
cross_ff_hot_low, carrier      vgs_peak                   0.80678     V        at most 1.2                    met
cross_ff_hot_low, carrier      vgd_peak                   0.82273     V        at most 1.2                    met
cross_ff_hot_low, carrier      hd3                        -42.578     dBc      at most -40 (stretch)          met (stretch)
cross_ff_hot_low, carrier      pout_low                   -9.4624     dBm      at least -12, at most -8       met
cross_ff_hot_low, carrier      efficiency_low             7.3916      %        at least 7                     met
cross_ff_hot_low, carrier      pout_low_lower_edge        -10.027     dBm      at least -12, at most -8       met
cross_ff_hot_low, carrier      efficiency_low_lower_edge  6.4646      %        at least 7                     missed
cross_ff_hot_low, carrier      pout_low_upper_edge        -8.8165     dBm      at least -12, at most -8       met
cross_ff_hot_low, carrier      efficiency_low_upper_edge  8.5922      %        at least 7                     met
cross_ff_hot_low, carrier      stress_vgs                 1.198       V        at most 1.32                   met
cross_ff_hot_low, carrier      stress_vgd                 1.198       V        at most 1.32                   met
cross_ff_hot_low, carrier      stress_vds                 1.059       V        at most 1.32                   met
cross_ff_hot_low, carrier      stress_vgb                 1.2034      V        at most 1.32                   met
cross_ff_hot_low, carrier      vdd_wire                   0.38593     mA       at most 1                      met
cross_ff_hot_low, tailbias     tail_stability             76.841      degrees  at least 60                    met
cross_ff_hot_low, tailbias     tail_start                 2.531       us       at most 8                      met
cross_ss_bcs, smallsignal      startup_growth             3.4892      ns       at most 20                     met
cross_ss_bcs, smallsignal      hd2_notch                  -35.94      dB       at most -30                    met
cross_ss_bcs, smallsignal      tank_hold                  1.5734      mS       at least 1                     met
cross_ss_bcs, smallsignal      hd2_notch_edges            -30.262     dB       at most -30                    met
cross_ss_bcs, smallsignal      gb_supply_rejection        -41.791     dB       at most -30                    met
cross_ss_bcs, carrier          carrier_at_2g44            2.4383      GHz      at least 2.435, at most 2.445  met
cross_ss_bcs, carrier          pout_high                  -0.19118    dBm      at least -3                    met
cross_ss_bcs, carrier          pdc_high                   3.448       mW       at most 8                      met
cross_ss_bcs, carrier          hd2                        -53.55      dBc      at most -40                    met
cross_ss_bcs, carrier          vgs_peak                   0.99278     V        at most 1.2                    met
cross_ss_bcs, carrier          vgd_peak                   0.97619     V        at most 1.2                    met
cross_ss_bcs, carrier          hd3                        -41.148     dBc      at most -40 (stretch)          met (stretch)
cross_ss_bcs, carrier          pout_low                   -8.1198     dBm      at least -12, at most -8       met
cross_ss_bcs, carrier          efficiency_low             9.5578      %        at least 7                     met
cross_ss_bcs, carrier          pout_low_lower_edge        -8.6168     dBm      at least -12, at most -8       met
cross_ss_bcs, carrier          efficiency_low_lower_edge  8.4994      %        at least 7                     met
cross_ss_bcs, carrier          pout_low_upper_edge        -7.5897     dBm      at least -12, at most -8       missed
cross_ss_bcs, carrier          efficiency_low_upper_edge  10.844      %        at least 7                     met
cross_ss_bcs, carrier          stress_vgs                 1.2008      V        at most 1.32                   met
cross_ss_bcs, carrier          stress_vgd                 1.2008      V        at most 1.32                   met
cross_ss_bcs, carrier          stress_vds                 1.0597      V        at most 1.32                   met
cross_ss_bcs, carrier          stress_vgb                 1.2081      V        at most 1.32                   met
cross_ss_bcs, carrier          vdd_wire                   0.39825     mA       at most 1                      met
cross_ss_bcs, tailbias         tail_stability             76.361      degrees  at least 60                    met
cross_ss_bcs, tailbias         tail_start                 4.0151      us       at most 8                      met
cross_ff_wcs, smallsignal      startup_growth             30.938      ns       at most 20                     missed
cross_ff_wcs, smallsignal      hd2_notch                  -34.094     dB       at most -30                    met
cross_ff_wcs, smallsignal      tank_hold                  57.36       mS       at least 1                     met
cross_ff_wcs, smallsignal      hd2_notch_edges            -34.499     dB       at most -30                    met
cross_ff_wcs, smallsignal      gb_supply_rejection        -43.123     dB       at most -30                    met
cross_ff_wcs, carrier          carrier_at_2g44            2.4424      GHz      at least 2.435, at most 2.445  met
cross_ff_wcs, carrier          pout_high                  1.9684      dBm      at least -3                    met
cross_ff_wcs, carrier          pdc_high                   6.0027      mW       at most 8                      met
cross_ff_wcs, carrier          hd2                        -53.063     dBc      at most -40                    met
cross_ff_wcs, carrier          vgs_peak                   0.90895     V        at most 1.2                    met
cross_ff_wcs, carrier          vgd_peak                   1.1567      V        at most 1.2                    met
cross_ff_wcs, carrier          hd3                        -39.181     dBc      at most -40 (stretch)          missed (stretch)
cross_ff_wcs, carrier          pout_low                   -11.486     dBm      at least -12, at most -8       met
cross_ff_wcs, carrier          efficiency_low             4.7168      %        at least 7                     missed
cross_ff_wcs, carrier          pout_low_lower_edge        -10.478     dBm      at least -12, at most -8       met
cross_ff_wcs, carrier          efficiency_low_lower_edge  5.9245      %        at least 7                     missed
cross_ff_wcs, carrier          pout_low_upper_edge        -49.479     dBm      at least -12, at most -8       missed
cross_ff_wcs, carrier          efficiency_low_upper_edge  0.00075668  %        at least 7                     missed
cross_ff_wcs, carrier          stress_vgs                 1.3102      V        at most 1.32                   met
cross_ff_wcs, carrier          stress_vgd                 1.3102      V        at most 1.32                   met
cross_ff_wcs, carrier          stress_vds                 1.2959      V        at most 1.32                   met
cross_ff_wcs, carrier          stress_vgb                 1.3104      V        at most 1.32                   met
cross_ff_wcs, carrier          vdd_wire                   0.65323     mA       at most 1                      met
cross_ff_wcs, tailbias         tail_stability             76.465      degrees  at least 60                    met
cross_ff_wcs, tailbias         tail_start                 4.4668      us       at most 8                      met
cross_ss_hot, smallsignal      startup_growth             25.011      ns       at most 20                     missed
cross_ss_hot, smallsignal      hd2_notch                  -32.982     dB       at most -30                    met
cross_ss_hot, smallsignal      tank_hold                  7.0628      mS       at least 1                     met
cross_ss_hot, smallsignal      hd2_notch_edges            -32.654     dB       at most -30                    met
cross_ss_hot, smallsignal      gb_supply_rejection        -43.158     dB       at most -30                    met
cross_ss_hot, carrier          carrier_at_2g44            2.4386      GHz      at least 2.435, at most 2.445  met
cross_ss_hot, carrier          pout_high                  -1.1845     dBm      at least -3                    met
cross_ss_hot, carrier          pdc_high                   3.5413      mW       at most 8                      met
cross_ss_hot, carrier          hd2                        -50.937     dBc      at most -40                    met
cross_ss_hot, carrier          vgs_peak                   0.85755     V        at most 1.2                    met
cross_ss_hot, carrier          vgd_peak                   0.81623     V        at most 1.2                    met
cross_ss_hot, carrier          hd3                        -41.004     dBc      at most -40 (stretch)          met (stretch)
cross_ss_hot, carrier          pout_low                   -11.473     dBm      at least -12, at most -8       met
cross_ss_hot, carrier          efficiency_low             5.7346      %        at least 7                     missed
cross_ss_hot, carrier          pout_low_lower_edge        -10.593     dBm      at least -12, at most -8       met
cross_ss_hot, carrier          efficiency_low_lower_edge  6.9815      %        at least 7                     missed
cross_ss_hot, carrier          pout_low_upper_edge        -20.923     dBm      at least -12, at most -8       missed
cross_ss_hot, carrier          efficiency_low_upper_edge  0.65837     %        at least 7                     missed
cross_ss_hot, carrier          stress_vgs                 1.1927      V        at most 1.32                   met
cross_ss_hot, carrier          stress_vgd                 1.1927      V        at most 1.32                   met
cross_ss_hot, carrier          stress_vds                 1.0601      V        at most 1.32                   met
cross_ss_hot, carrier          stress_vgb                 1.1994      V        at most 1.32                   met
cross_ss_hot, carrier          vdd_wire                   0.45839     mA       at most 1                      met
cross_ss_hot, tailbias         tail_stability             78.864      degrees  at least 60                    met
cross_ss_hot, tailbias         tail_start                 5.9782      us       at most 8                      met
cross_ff_cold, smallsignal     startup_growth             2.6655      ns       at most 20                     met
cross_ff_cold, smallsignal     hd2_notch                  -34.72      dB       at most -30                    met
cross_ff_cold, smallsignal     tank_hold                  37.77       mS       at least 1                     met
cross_ff_cold, smallsignal     hd2_notch_edges            -30.429     dB       at most -30                    met
cross_ff_cold, smallsignal     gb_supply_rejection        -41.715     dB       at most -30                    met
cross_ff_cold, carrier         carrier_at_2g44            2.439       GHz      at least 2.435, at most 2.445  met
cross_ff_cold, carrier         pout_high                  2.2892      dBm      at least -3                    met
cross_ff_cold, carrier         pdc_high                   5.4067      mW       at most 8                      met
cross_ff_cold, carrier         hd2                        -50.432     dBc      at most -40                    met
cross_ff_cold, carrier         vgs_peak                   1.0562      V        at most 1.2                    met
cross_ff_cold, carrier         vgd_peak                   1.2226      V        at most 1.2                    missed
cross_ff_cold, carrier         hd3                        -40.821     dBc      at most -40 (stretch)          met (stretch)
cross_ff_cold, carrier         pout_low                   -7.8353     dBm      at least -12, at most -8       missed
cross_ff_cold, carrier         efficiency_low             8.4249      %        at least 7                     met
cross_ff_cold, carrier         pout_low_lower_edge        -8.3685     dBm      at least -12, at most -8       met
cross_ff_cold, carrier         efficiency_low_lower_edge  7.4214      %        at least 7                     met
cross_ff_cold, carrier         pout_low_upper_edge        -7.3094     dBm      at least -12, at most -8       missed
cross_ff_cold, carrier         efficiency_low_upper_edge  9.5186      %        at least 7                     met
cross_ff_cold, carrier         stress_vgs                 1.3101      V        at most 1.32                   met
cross_ff_cold, carrier         stress_vgd                 1.3101      V        at most 1.32                   met
cross_ff_cold, carrier         stress_vds                 1.2951      V        at most 1.32                   met
cross_ff_cold, carrier         stress_vgb                 1.3101      V        at most 1.32                   met
cross_ff_cold, carrier         vdd_wire                   0.52779     mA       at most 1                      met
cross_ff_cold, tailbias        tail_stability             74.128      degrees  at least 60                    met
cross_ff_cold, tailbias        tail_start                 3.0463      us       at most 8                      met
=============================  =========================  ==========  =======  =============================  ================

Runs:

- cross_ss_cold, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_cold --samples 0 -j 1 --out build/records/crossing_cross_ss_cold_smallsignal``, netlist intank_core.spice
- cross_ss_cold, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_cold --samples 0 -j 1 --out build/records/crossing_cross_ss_cold_carrier``, netlist intank_core.spice
- cross_ss_cold, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_cold --samples 0 -j 1 --out build/records/crossing_cross_ss_cold_tailbias``, netlist intank_core.spice
- cross_ff_hot_low, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/crossing_cross_ff_hot_low_smallsignal``, netlist intank_core.spice
- cross_ff_hot_low, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/crossing_cross_ff_hot_low_carrier``, netlist intank_core.spice
- cross_ff_hot_low, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/crossing_cross_ff_hot_low_tailbias``, netlist intank_core.spice
- cross_ss_bcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_bcs --samples 0 -j 1 --out build/records/crossing_cross_ss_bcs_smallsignal``, netlist intank_core.spice
- cross_ss_bcs, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_bcs --samples 0 -j 1 --out build/records/crossing_cross_ss_bcs_carrier``, netlist intank_core.spice
- cross_ss_bcs, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_bcs --samples 0 -j 1 --out build/records/crossing_cross_ss_bcs_tailbias``, netlist intank_core.spice
- cross_ff_wcs, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_wcs --samples 0 -j 1 --out build/records/crossing_cross_ff_wcs_smallsignal``, netlist intank_core.spice
- cross_ff_wcs, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_wcs --samples 0 -j 1 --out build/records/crossing_cross_ff_wcs_carrier``, netlist intank_core.spice
- cross_ff_wcs, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_wcs --samples 0 -j 1 --out build/records/crossing_cross_ff_wcs_tailbias``, netlist intank_core.spice
- cross_ss_hot, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ss_hot --samples 0 -j 1 --out build/records/crossing_cross_ss_hot_smallsignal``, netlist intank_core.spice
- cross_ss_hot, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ss_hot --samples 0 -j 1 --out build/records/crossing_cross_ss_hot_carrier``, netlist intank_core.spice
- cross_ss_hot, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ss_hot --samples 0 -j 1 --out build/records/crossing_cross_ss_hot_tailbias``, netlist intank_core.spice
- cross_ff_cold, smallsignal: ``signoff sim benches/crossings.toml smallsignal --corner cross_ff_cold --samples 0 -j 1 --out build/records/crossing_cross_ff_cold_smallsignal``, netlist intank_core.spice
- cross_ff_cold, carrier: ``signoff sim benches/crossings.toml carrier --corner cross_ff_cold --samples 0 -j 1 --out build/records/crossing_cross_ff_cold_carrier``, netlist intank_core.spice
- cross_ff_cold, tailbias: ``signoff sim benches/crossings.toml tailbias --corner cross_ff_cold --samples 0 -j 1 --out build/records/crossing_cross_ff_cold_tailbias``, netlist intank_core.spice
