Supply ripple on transistors
============================

We run the high range at its 2.44 GHz code for 1.2 us with a sine of 2 mVpp at 2 MHz in series
with the vdd source, ahead of the fixture's 0.5 ohm and 1 nH, and once more without it. The
sidebands at 2 MHz from the carrier are read at the antenna over the two whole ripple periods
from 0.19 to 1.2 us. The gate bias still settles in that time and moves the carrier, so the run
without the ripple shows sidebands of its own. We therefore take the ripple's sidebands as the
difference of the two runs' fitted sideband phasors, over the carrier. The model's sidebands
come from the pushing bench's three runs at the same code (the supply_spur row), with FM and AM
in phase. The ripple that reached the IP's vdd pin is the 2 MHz tone of the difference of the
two runs there. ``make ripple`` writes this page.

Sidebands in dBc, lower and upper:

=========  ====  ===========  ============  =====  =====  ===========  ===========  ===============  ===============  ===========  ===========  =============
Corner     Code  Carrier GHz  vdd pin mVpp  Lower  Upper  Plain lower  Plain upper  No ripple lower  No ripple upper  Model lower  Model upper  Pushing MHz/V
=========  ====  ===========  ============  =====  =====  ===========  ===========  ===============  ===============  ===========  ===========  =============
typical    5/14  2.4404       1.97          -49.9  -53.8  -44.3        -47.7        -50.7            -51.1            -50.7        -71.6        -6.4
slow_cold  3/16  2.4389       1.97          -48.2  -52.0  -45.6        -49.7        -57.1            -57.8            -50.0        -76.5        -6.0
fast_hot   7/19  2.4403       1.98          -44.9  -49.1  -35.8        -36.7        -39.0            -38.9            -44.5        -48.6        -19.4
=========  ====  ===========  ============  =====  =====  ===========  ===========  ===============  ===============  ===========  ===========  =============

Lower and Upper are the ripple run less the run without it. Plain is the ripple run read
alone, and No ripple the run without it read alone. The limit of the supply_spur row is
-36 dBc, on the model's larger sideband.

Runs:

- typical: ``signoff sim benches/sweeps.toml ripple --corner typical --samples 0 -j 1 --out build/records/ripple_typical``, netlist intank_core.schematic.spice
- slow_cold: ``signoff sim benches/sweeps.toml ripple --corner slow_cold --samples 0 -j 1 --out build/records/ripple_slow_cold``, netlist intank_core.schematic.spice
- fast_hot: ``signoff sim benches/sweeps.toml ripple --corner fast_hot --samples 0 -j 1 --out build/records/ripple_fast_hot``, netlist intank_core.schematic.spice
