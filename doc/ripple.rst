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

================  =====  ===========  ============  =====  =====  ===========  ===========  ===============  ===============  ===========  ===========  =============
Corner            Code   Carrier GHz  vdd pin mVpp  Lower  Upper  Plain lower  Plain upper  No ripple lower  No ripple upper  Model lower  Model upper  Pushing MHz/V
================  =====  ===========  ============  =====  =====  ===========  ===========  ===============  ===============  ===========  ===========  =============
cross_ff_hot_low  10/15  2.4409       1.98          -35.8  -34.2  -38.0        -36.7        -44.0            -44.0            -35.8        -34.4        +70.5
================  =====  ===========  ============  =====  =====  ===========  ===========  ===============  ===============  ===========  ===========  =============

Lower and Upper are the ripple run less the run without it. Plain is the ripple run read
alone, and No ripple the run without it read alone. The limit of the supply_spur row is
-36 dBc, on the model's larger sideband.

Not run in this record: typical, slow_cold, fast_hot.

Runs:

- cross_ff_hot_low: ``signoff sim benches/sweeps.toml ripple --corner cross_ff_hot_low --samples 0 -j 1 --out build/records/ripple_cross_ff_hot_low``, netlist intank_core.spice
