Model over supply and temperature
=================================

We build the model from its block runs at the typical process at five points, the typical 0.50 V
and 27 C, the supply's ends 0.45 and 0.55 V at 27 C, and the temperature's ends -20 and 85 C at
0.50 V, with vddl at 1.2 V throughout (benches/sweeps.toml). At each point we hold it against
transistor transients of coarse codes 0, 7 and 15 at fine 16 in both ranges, on the netlist that
signoff supplied (named under Runs). A transient is read where its gate amplitude has settled, or
runs again to 100 and then 200 ns, and one still growing is held to the model at its own
amplitude without a power figure. Transient carriers come from a 4 ps Gear step and read about
3 MHz low, and the model's carrier is taken to the same step. ``make model-sweep`` writes this
page.

Carrier and output power, model against transistors:

============  =====  ======  ==========  ==============  =========  =========  ==============  =========  =============  ====================
Point         vdd V  temp C  Code        Transistor GHz  Model GHz  Error MHz  Transistor dBm  Model dBm  Difference dB  Read
============  =====  ======  ==========  ==============  =========  =========  ==============  =========  =============  ====================
typical_0v45  0.45   27      high 0/16   2.6051          2.6021     -2.99      0.22            0.07       -0.15          settled, 60 ns
typical_0v45  0.45   27      high 7/16   2.3769          2.3766     -0.27      -0.03           0.05       0.08           settled, 60 ns
typical_0v45  0.45   27      high 15/16  2.1837          2.1826     -1.14      -0.34           -0.30      0.04           settled, 60 ns
typical_0v45  0.45   27      low 0/16    2.6101          2.6057     -4.45      -10.55          -13.21     -2.67          settled, 60 ns
typical_0v45  0.45   27      low 7/16    2.4179          2.4182     0.37       -8.96           -8.65      0.31           settled, 60 ns
typical_0v45  0.45   27      low 15/16   2.2484          2.2474     -1.03      -11.13          -10.44     0.68           settled, 60 ns
typical       0.50   27      high 0/16   2.6063          2.6032     -3.10      1.43            1.27       -0.16          settled, 60 ns
typical       0.50   27      high 7/16   2.3762          2.3758     -0.43      1.21            1.25       0.05           settled, 60 ns
typical       0.50   27      high 15/16  2.1819          2.1811     -0.79      0.85            0.89       0.04           settled, 60 ns
typical       0.50   27      low 0/16    2.6156          2.6116     -4.00      -10.15          -12.46     -2.31          settled, 60 ns
typical       0.50   27      low 7/16    2.4232          2.4238     0.63       -8.49           -8.01      0.48           settled, 60 ns
typical       0.50   27      low 15/16   2.2521          2.2516     -0.49      -10.83          -9.96      0.86           settled, 60 ns
typical_0v55  0.55   27      high 0/16   2.6080          2.6060     -2.02      2.48            2.30       -0.18          settled, 60 ns
typical_0v55  0.55   27      high 7/16   2.3759          2.3762     0.28       2.28            2.32       0.04           settled, 60 ns
typical_0v55  0.55   27      high 15/16  2.1803          2.1820     1.67       1.90            1.92       0.02           settled, 60 ns
typical_0v55  0.55   27      low 0/16    2.6204          2.6156     -4.78      -9.95           -12.35     -2.40          settled, 60 ns
typical_0v55  0.55   27      low 7/16    2.4271          2.4280     0.83       -8.24           -7.63      0.61           settled, 60 ns
typical_0v55  0.55   27      low 15/16   2.2548          2.2548     -0.01      -10.66          -9.69      0.98           settled, 60 ns
typical_cold  0.50   -20     high 0/16   2.5982          2.5943     -3.95      1.70            1.55       -0.15          settled, 60 ns
typical_cold  0.50   -20     high 7/16   2.3689          2.3683     -0.63      1.47            1.49       0.03           settled, 60 ns
typical_cold  0.50   -20     high 15/16  2.1761          2.1754     -0.67      1.09            1.11       0.02           settled, 60 ns
typical_cold  0.50   -20     low 0/16    2.6058          2.6059     0.16       -8.80           -9.02      -0.22          settled, 60 ns
typical_cold  0.50   -20     low 7/16    2.4185          2.4193     0.76       -8.01           -7.44      0.58           settled, 60 ns
typical_cold  0.50   -20     low 15/16   2.2489          2.2482     -0.60      -10.38          -9.37      1.01           settled, 60 ns
typical_hot   0.50   85      high 0/16   2.6144          2.6127     -1.62      0.94            0.78       -0.16          settled, 60 ns
typical_hot   0.50   85      high 7/16   2.3844          2.3845     0.09       0.70            0.76       0.07           settled, 60 ns
typical_hot   0.50   85      high 15/16  2.1891          2.1883     -0.80      0.38            0.43       0.05           settled, 60 ns
typical_hot   0.50   85      low 0/16    2.6222          2.6224     0.16                       -31.23                    own amplitude, 60 ns
typical_hot   0.50   85      low 7/16    2.4274          2.4277     0.27       -9.54           -9.32      0.22           settled, 60 ns
typical_hot   0.50   85      low 15/16   2.2547          2.2544     -0.31      -11.84          -11.28     0.56           settled, 60 ns
============  =====  ======  ==========  ==============  =========  =========  ==============  =========  =============  ====================

The carrier's slope over the supply and over the temperature range, from the two end
points of each, on transistors and in the model:

===========  ==========  ==========  ======  =====
Axis         Code        Transistor  Model   Unit
===========  ==========  ==========  ======  =====
supply       high 0/16   +29.4       +39.0   MHz/V
supply       high 7/16   -9.5        -4.0    MHz/V
supply       high 15/16  -33.9       -5.8    MHz/V
supply       low 0/16    +102.4      +99.1   MHz/V
supply       low 7/16    +92.8       +97.4   MHz/V
supply       low 15/16   +63.6       +73.8   MHz/V
temperature  high 0/16   +153.9      +176.1  kHz/C
temperature  high 7/16   +147.5      +154.4  kHz/C
temperature  high 15/16  +124.5      +123.2  kHz/C
temperature  low 0/16    +156.8      +156.8  kHz/C
temperature  low 7/16    +84.6       +79.9   kHz/C
temperature  low 15/16   +55.7       +58.5   kHz/C
===========  ==========  ==========  ======  =====

Runs:

- typical_0v45: ``signoff sim benches/sweeps.toml model_sweep --corner typical_0v45 --samples 0 -j 1 --out build/records/model_sweep_typical_0v45``, netlist intank_core.schematic.spice
- typical: ``signoff sim benches/sweeps.toml model_sweep --corner typical --samples 0 -j 1 --out build/records/model_sweep_typical``, netlist intank_core.schematic.spice
- typical_0v55: ``signoff sim benches/sweeps.toml model_sweep --corner typical_0v55 --samples 0 -j 1 --out build/records/model_sweep_typical_0v55``, netlist intank_core.schematic.spice
- typical_cold: ``signoff sim benches/sweeps.toml model_sweep --corner typical_cold --samples 0 -j 1 --out build/records/model_sweep_typical_cold``, netlist intank_core.schematic.spice
- typical_hot: ``signoff sim benches/sweeps.toml model_sweep --corner typical_hot --samples 0 -j 1 --out build/records/model_sweep_typical_hot``, netlist intank_core.schematic.spice
