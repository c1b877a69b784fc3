vdd bond-wire range
===================

The carrier bench run with the vdd bond wire at both ends of its range (0.5 and 2 nH, with
the bench's 0.5 ohm) at the slow and fast corners. Every row of the carrier bench is
listed against its limit with signoff's status, misses included, and the status names the
netlist that signoff simulated (the schematic, or the configured extraction). This page is
written by ``make bondwire``. Carriers come from a 4 ps Gear step and read about 3 MHz low.

==============  ===============  =======  ====  =============================  ==============================
Case            Row              Value    Unit  Limit                          Status
==============  ===============  =======  ====  =============================  ==============================
fast_hot, 2 nH  carrier_at_2g44  2.4402   GHz   at least 2.435, at most 2.445  met on the schematic
fast_hot, 2 nH  pout_high        0.52406  dBm   at least -3                    met on the schematic
fast_hot, 2 nH  pdc_high         4.5313   mW    at most 8                      met on the schematic
fast_hot, 2 nH  hd2              -40.356  dBc   at most -40                    met on the schematic
fast_hot, 2 nH  vgs_peak         0.81846  V     at most 1.2                    met on the schematic
fast_hot, 2 nH  vgd_peak         1.0912   V     at most 1.2                    met on the schematic
fast_hot, 2 nH  hd3              -49.714  dBc   at most -40 (stretch)          met on the schematic (stretch)
fast_hot, 2 nH  pout_low         -8.0533  dBm   at least -12, at most -8       met on the schematic
fast_hot, 2 nH  efficiency_low   8.3043   %     at least 7                     met on the schematic
fast_hot, 2 nH  stress_vgs       1.3274   V     at most 1.32                   missed on the schematic
fast_hot, 2 nH  stress_vgd       1.43     V     at most 1.32                   missed on the schematic
fast_hot, 2 nH  stress_vds       1.387    V     at most 1.32                   missed on the schematic
fast_hot, 2 nH  stress_vgb       1.3536   V     at most 1.32                   missed on the schematic
fast_hot, 2 nH  vdd_wire         2.9471   mA    at most 1                      missed on the schematic
==============  ===============  =======  ====  =============================  ==============================

Not run in this record: slow_cold, 0.5 nH; slow_cold, 2 nH; fast_hot, 0.5 nH.

Runs:

- fast_hot, 2 nH: ``signoff sim signoff/intank.toml carrier --corner fast_hot --samples 0 -j 3 --out build/records/bondwire_fast_hot_2nh --at lbond=2e-9``
