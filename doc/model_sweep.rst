Model over supply and temperature
=================================

We build the model from its block runs at the typical process at five points, the typical 0.50 V
and 27 C, the supply's ends 0.45 and 0.55 V at 27 C, and the temperature's ends -20 and 85 C at
0.50 V, with vddl at 1.2 V throughout (benches/sweeps.toml). At each point we hold it against
transistor transients of coarse codes 0, 7 and 15 at fine 16 in both ranges, on the netlist that
signoff supplied (named under Runs). A transient is read where its gate amplitude has settled, or
runs again to 100 and then 200 ns, and one still growing is held to the model at its own
amplitude without a power figure. Transient carriers come from a Gear step of at most 4 ps and
read up to about 3 MHz low, and the model's carrier is taken to the transient's own step, the RMS
of its steps in the window read. ``make model-sweep`` writes this page.

Carrier and output power, model against transistors:

============  =====  ======  ==========  ==============  =========  =========  ==============  =========  =============  =====================
Point         vdd V  temp C  Code        Transistor GHz  Model GHz  Error MHz  Transistor dBm  Model dBm  Difference dB  Read
============  =====  ======  ==========  ==============  =========  =========  ==============  =========  =============  =====================
typical_0v45  0.45   27      high 0/16   2.6841          2.6852     1.14       0.69            0.13       -0.56          settled, 60 ns
typical_0v45  0.45   27      high 7/16   2.4653          2.4654     0.10       0.08            0.32       0.24           settled, 60 ns
typical_0v45  0.45   27      high 15/16  2.2761          2.2763     0.17       -0.78           -0.24      0.54           settled, 60 ns
typical_0v45  0.45   27      low 0/16    2.6227          2.6221     -0.62      -10.67          -11.00     -0.33          settled, 60 ns
typical_0v45  0.45   27      low 7/16    2.4695          2.4708     1.31       -8.07           -7.95      0.11           settled, 60 ns
typical_0v45  0.45   27      low 15/16   2.3069          2.3072     0.31       -10.25          -10.08     0.17           settled, 60 ns
typical       0.50   27      high 0/16   2.6803          2.6832     2.86       1.75            1.20       -0.55          settled, 60 ns
typical       0.50   27      high 7/16   2.4676          2.4669     -0.70      1.26            1.42       0.16           settled, 60 ns
typical       0.50   27      high 15/16  2.2781          2.2778     -0.34      0.38            0.85       0.47           settled, 60 ns
typical       0.50   27      low 0/16    2.6274          2.6272     -0.19      -10.26          -10.69     -0.42          settled, 60 ns
typical       0.50   27      low 7/16    2.4747          2.4763     1.67       -7.72           -7.55      0.17           settled, 60 ns
typical       0.50   27      low 15/16   2.3094          2.3104     1.01       -9.91           -9.70      0.21           settled, 60 ns
typical_0v55  0.55   27      high 0/16   2.6748          2.6785     3.70       2.68            2.15       -0.53          settled, 60 ns
typical_0v55  0.55   27      high 7/16   2.4693          2.4679     -1.40      2.28            2.37       0.09           settled, 60 ns
typical_0v55  0.55   27      high 15/16  2.2797          2.2788     -0.89      1.39            1.78       0.38           settled, 60 ns
typical_0v55  0.55   27      low 0/16    2.6312          2.6309     -0.26      -10.06          -10.58     -0.52          settled, 60 ns
typical_0v55  0.55   27      low 7/16    2.4786          2.4807     2.09       -7.55           -7.33      0.22           settled, 60 ns
typical_0v55  0.55   27      low 15/16   2.3112          2.3128     1.53       -9.73           -9.48      0.24           settled, 60 ns
typical_cold  0.50   -20     high 0/16   2.6790          2.6804     1.42       2.03            1.47       -0.56          settled, 60 ns
typical_cold  0.50   -20     high 7/16   2.4658          2.4650     -0.87      1.51            1.63       0.12           settled, 60 ns
typical_cold  0.50   -20     high 15/16  2.2778          2.2772     -0.61      0.61            1.04       0.43           settled, 60 ns
typical_cold  0.50   -20     low 0/16    2.6239          2.6254     1.57       -8.78           -9.01      -0.23          settled, 60 ns
typical_cold  0.50   -20     low 7/16    2.4727          2.4746     1.91       -7.42           -7.19      0.23           settled, 60 ns
typical_cold  0.50   -20     low 15/16   2.3065          2.3077     1.22       -9.64           -9.35      0.29           settled, 60 ns
typical_hot   0.50   85      high 0/16   2.6806          2.6837     3.15       1.25            0.74       -0.51          settled, 60 ns
typical_hot   0.50   85      high 7/16   2.4683          2.4677     -0.55      0.79            0.99       0.20           settled, 100 ns
typical_hot   0.50   85      high 15/16  2.2771          2.2773     0.14       -0.07           0.44       0.51           settled, 60 ns
typical_hot   0.50   85      low 0/16    2.6297          2.6265     -3.18                      -16.57                    own amplitude, 200 ns
typical_hot   0.50   85      low 7/16    2.4757          2.4771     1.42       -8.32           -8.25      0.08           settled, 60 ns
typical_hot   0.50   85      low 15/16   2.3121          2.3130     0.91       -10.41          -10.32     0.09           settled, 60 ns
============  =====  ======  ==========  ==============  =========  =========  ==============  =========  =============  =====================

The carrier's slope over the supply and over the temperature range, from the two end
points of each, on transistors and in the model:

===========  ==========  ==========  =====  =====
Axis         Code        Transistor  Model  Unit
===========  ==========  ==========  =====  =====
supply       high 0/16   -92.6       -67.0  MHz/V
supply       high 7/16   +40.6       +25.6  MHz/V
supply       high 15/16  +35.7       +25.0  MHz/V
supply       low 0/16    +84.9       +88.5  MHz/V
supply       low 7/16    +90.8       +98.6  MHz/V
supply       low 15/16   +43.1       +55.3  MHz/V
temperature  high 0/16   +15.4       +31.9  kHz/C
temperature  high 7/16   +23.4       +26.5  kHz/C
temperature  high 15/16  -6.0        +1.1   kHz/C
temperature  low 0/16    +55.0       +9.8   kHz/C
temperature  low 7/16    +28.8       +24.1  kHz/C
temperature  low 15/16   +53.9       +50.9  kHz/C
===========  ==========  ==========  =====  =====

Runs:

- typical_0v45: ``signoff sim benches/sweeps.toml model_sweep --corner typical_0v45 --samples 0 -j 1 --out build/records/model_sweep_typical_0v45``, netlist intank_core.spice
- typical: ``signoff sim benches/sweeps.toml model_sweep --corner typical --samples 0 -j 1 --out build/records/model_sweep_typical``, netlist intank_core.spice
- typical_0v55: ``signoff sim benches/sweeps.toml model_sweep --corner typical_0v55 --samples 0 -j 1 --out build/records/model_sweep_typical_0v55``, netlist intank_core.spice
- typical_cold: ``signoff sim benches/sweeps.toml model_sweep --corner typical_cold --samples 0 -j 1 --out build/records/model_sweep_typical_cold``, netlist intank_core.spice
- typical_hot: ``signoff sim benches/sweeps.toml model_sweep --corner typical_hot --samples 0 -j 1 --out build/records/model_sweep_typical_hot``, netlist intank_core.spice
