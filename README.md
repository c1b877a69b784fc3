# intank

intank is a 2.4 GHz transmit oscillator IP for a Bluetooth Low Energy wearable patch chip, on IHP SG13G2 with sg13_lv devices. One NMOS (M1) is both the digitally controlled oscillator and the power amplifier. Its gate sits on the primary Lg of transformer T1 and its source on the secondary Ls, so the source current feeds the gate back in phase (source-to-gate feedback). The drain drives the antenna port through the non-inverting step-down transformer T2, and a zero-shifting capacitor Cz across T2 puts a notch at the second harmonic. It runs from 0.45 to 0.55 V over -20 to 85 C and gives 0 dBm (high range) or -10 dBm (low range) into 50 ohm.

```
 vref ─► gate_bias ──gb────────┐                      vdd (0.45 to 0.55 V, decoupled)
 bias_en, en, range ─►   hold  │ Lg           Cz           │ Ld
                        (en=0) T1 ═╗   ┌──────┤├──────┐    T2 ═╗
 coarse_bank, fine_bank ──gate──────M1 drain──────────┴────┘    ║ Lo ── out ─► 50 ohm
                                   │ source                      ║        │
                              Ls ══╝ ║ C2                     range_switch (Co)
                                   tail: short (high range), current source (low range), RF-bypassed
                                    vss
```

The leaf cells are xschem schematics in xschem/, assembled in ip/intank_core.spice, the core that layout/intank_core.tcl draws. ip/t1.spice and ip/t2.spice hold the lumped transformers (Q = 10 at 2.44 GHz, self-resonance at 12 GHz) and ip/intank.spice the IP. rtl/intank_seq.sv is the enable sequencer and tune-word register. doc/ has the datasheet, the operating point, the design review and the design notes.

## Results

Every figure below comes from the `signoff run signoff/intank.toml` of a `.ci/run` on a
clean clone of commit 8678511 with an empty HOME (its build/signoff/intank/spec/values.csv). Every
row is simulated on the folded extraction of the drawn core (make extraction) with the estimated
inductance of its straps in ip/intank.spice, so each is a transistor result of the extracted layout
unless the row says model. Each row gives the typical value and the worst of the three corners
(typical tt 0.50 V 27 C, slow_cold ss 0.45 V -20 C, fast_hot ff 0.55 V 85 C) or of the mismatch
samples, with its margin to the limit. Carriers come from transients at a 4 ps Gear step and read
about 3 MHz low at 2.44 GHz.

| Row | Limit | typical | Worst (corner) | Margin |
|---|---|---|---|---|
| system_typical, whole IP with the sequencer | at least -3 dBm | 1.14 | 1.14 (typical) | 4.1 dB |
| system_corners | at least -3 dBm | 1.14 | -0.05 (slow_cold) | 2.9 dB |
| system_band, its carrier (own row) | 2.40 to 2.4835 GHz | 2.442 | 2.442 (slow_cold) | 41 MHz |
| band_low | at most 2.40 GHz | 2.285 | 2.360 (fast_hot) | 40 MHz |
| band_high | at least 2.4835 GHz | 2.653 | 2.543 (slow_cold) | 59 MHz |
| band_overlap | at least 0 MHz | 37.5 | 37.5 (typical) | 37.5 MHz |
| model_frequency (model) | at most 5 MHz | 2.10 | 5.75 (slow_cold) | **missed by 0.75 MHz** |
| carrier_at_2g44 | 2.435 to 2.445 GHz | 2.4393 | 2.4393 (typical) | 4.3 MHz |
| pout_high | at least -3 dBm | 1.14 | -0.05 (slow_cold) | 2.9 dB |
| pdc_high (vdd, vref and vddl) | at most 8 mW | 4.51 | typical only | 3.49 mW |
| hd2 | at most -40 dBc | -55.7 | -50.0 (slow_cold) | 10.0 dB |
| hd3 (stretch) | at most -40 dBc | -40.0 | -38.9 (slow_cold) | missed by 1.1 dB (stretch) |
| vgs_peak | at most 1.2 V | 0.951 | 0.978 (slow_cold) | 0.22 V |
| vgd_peak | at most 1.2 V | 0.942 | 1.190 (fast_hot) | 10 mV |
| pout_low | -12 to -8 dBm | -8.23 | -8.23 (typical) | 0.23 dB |
| efficiency_low | at least 7 % | 9.61 | 7.38 (fast_hot) | 0.38 % |
| pout_low_lower_edge, code nearest 2.40 GHz (own row) | -12 to -8 dBm | -8.72 | -8.72 (typical) | 0.72 dB |
| efficiency_low_lower_edge (own row) | at least 7 % | 8.54 | 6.49 (fast_hot) | **missed by 0.51 %** |
| pout_low_upper_edge, code nearest 2.4835 GHz (own row) | -12 to -8 dBm | -7.88 | -7.88 (typical), -7.98 (fast_hot) | **missed by 0.12 dB** |
| efficiency_low_upper_edge (own row) | at least 7 % | 10.4 | 8.33 (slow_cold) | 1.33 % |
| pushing | at most 50 MHz/V | 42.1 | 42.1 (typical) | 7.9 MHz/V |
| supply_spur (model from the pushing) | at most -36 dBc | -38.6 | -38.6 (typical) | 2.6 dB |
| pushing_hot_low, ff 85 C at 0.45 V (own row) | at most 50 MHz/V | | 70.7 | **missed by 20.7 MHz/V** |
| supply_spur_hot_low, ff 85 C at 0.45 V (model, own row) | at most -36 dBc | | -34.4 | **missed by 1.6 dB** |
| startup | at most 100 ns | | 61.3 (slow_cold) | 38.7 ns |
| startup_mismatch | at most 100 ns | | 72.6 (slow_cold, sample 5 of 8) | 27.4 ns |
| startup_fine, high fine codes (own row) | at most 100 ns | | 65.4 (slow_cold) | 34.6 ns |
| startup_fine_mismatch (own row) | at most 100 ns | | 78.5 (slow_cold, sample 5 of 8) | 21.5 ns |
| startup_noise, t90 from the noise level (own row) | at most 100 ns | | 77.2 (slow_cold, sample 5 of 8) | 22.8 ns |
| startup_growth, every coarse code at fine 0, 16 and 31 (own row) | at most 20 ns | 4.41 | 7.39 (slow_cold) | 12.6 ns |
| phase_noise (estimate, stretch) | at most -110 dBc/Hz | -123.2 | -121.9 (fast_hot) | 11.9 dB |
| hd2_notch (own row) | at most -30 dB | -36.5 | -33.5 (slow_cold) | 3.5 dB |
| hd2_notch_edges (own row) | at most -30 dB | -35.7 | -30.1 (fast_hot) | 0.14 dB |
| tank_hold (own row) | at least 1 mS | 13.8 | 1.94 (slow_cold) | 0.94 mS |
| vdd_wire, carrier in the vdd bond wire (own row) | at most 1 mA | 0.54 | 0.54 (typical) | 0.46 mA |
| gb_supply_rejection, gb's ripple over vdd's at 2 MHz (own row) | at most -30 dB | -42.5 | -41.6 (fast_hot) | 11.6 dB |
| stress_vgs (own row) | at most 1.32 V | 1.199 | 1.309 (fast_hot) | 11 mV |
| stress_vgd (own row) | at most 1.32 V | 1.199 | 1.309 (fast_hot) | 11 mV |
| stress_vds (own row) | at most 1.32 V | 1.178 | 1.294 (fast_hot) | 26 mV |
| stress_vgb (own row) | at most 1.32 V | 1.205 | 1.310 (fast_hot) | 10 mV |
| tail_stability (own row) | at least 60 degrees | 76.3 | 75.9 (slow_cold) | 15.9 degrees |
| tail_start (own row) | at most 8 us | 4.45 | 7.27 (slow_cold) | 0.73 us |
| tail_mismatch (own row) | 2.32 to 3.14 mA | | 2.87 (typical, nearest of 8 samples to a limit) | 0.27 mA |
| bank_overlap_mismatch (own row) | at least 0 MHz | | 31.8 (typical, 8 samples) | 31.8 MHz |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| flow_setup_slack, flow_hold_slack (worst Liberty corner) | at least 0 ns | 23.5, 0.149 | | 0.149 ns |
| flow_violations | 0 | 0 | | |

Five rows miss, and signoff/pending lists them with their causes and attempts, which `.ci/run`
prints. The high range's pushing at fast transistors, 0.45 V and 85 C is 70.7 MHz/V and the spur
from it -34.4 dBc: the high range is voltage-limited and its carrier bends against an amplitude that
follows vdd, and three recorded attempts (more Co twice, a narrower tail switch) did not close it.
Every pushing row is read at the pushing bench's own 2.44 GHz code at its corner (8/15 at typical,
6/17 at slow_cold, 11/9 at fast_hot, 10/14 at that crossing); scratch runs of the same record at
other codes for 2.44 GHz stay within 4 MHz/V of it at typical and fast_hot, while the band's lower
edge pushes harder (44.3 MHz/V at typical), and the pushing fails at ff, 0.45 V, 85 C at every code
tried there (doc/design_notes.rst, Pushing by code). The low range misses at the band's edges,
above -8 dBm at the upper edge at typical and fast_hot and under 7% at the lower edge at fast_hot. The
upper edge rose over the limit when the fine switches were widened and lost their series loss, and the lower edge
misses because the drain network's capacitors move with the cap corner while the carrier's code follows it at the gate
(three recorded attempts on each). The model's carrier misses its 5 MHz at slow_cold by 0.75 MHz at low 3/0, a code 60 MHz above
the band near its start-up threshold, and holds at typical and fast_hot (doc/model.rst). Start-up holds at the band's lower edge with
the fine bank empty and full and at a 2.44 GHz code with fine 26, since the fine switches got the
coarse bank's width per fF (doc/design_notes.rst, Start-up at the high fine codes). The six
crossings outside the sign-off were all run on this drawing's extraction (`make crossings`,
doc/crossings.rst). The low range misses at five of them, and with wcs passives at 85 C it fails
outright and its top codes grow slower than 20 ns. M1's gate-drain peak reads 1.223 V at
cross_ff_cold, and the held notch at the band's lower edge -29.7 dB at cross_ff_hot_low. The
bond-wire record (`make bondwire`, doc/bondwire.rst), also on this extraction, gives 1.050 mA of
carrier in a 0.5 nH wire against 1 mA. signoff/pending lists their misses too. The per-corner
table is doc/results_table.rst
(`make tables`), doc/model.rst compares the model with the transistors, and doc/model_sweep.rst and
doc/ripple.rst hold the model sweep and the ripple run, both still from the schematic. The drawn
core itself is recorded in doc/layout.rst.

The model (intank/model.py) takes its parameters from block runs at the same corner (benches/model_blocks.py) and solves the loop of the gate, source and drain networks with M1's large-signal gm and charge partials, so that its carrier includes M1's Miller and source terms. It is built at the three corners and compared with transistors on the carrier of every coarse code and on the output power of each range (doc/model.rst). It also gives the supply spur from the pushing measured on transistors, and phase noise as an estimate from .noise, the tank Q and the FM that gb's noise makes through the carrier's measured sensitivity to gb. `make model-sweep` builds it at the typical process at the ends of the supply and temperature ranges and compares it there (doc/model_sweep.rst), and `make ripple` runs the transistors with the ripple that the spur row assumes (doc/ripple.rst).

## Setting up and testing

On a fresh machine of this project's kind (the EDA tools, the kit under $PDK_ROOT and the OpenROAD flow under $FLOW_HOME come with the machine image), two commands run the IP and pass the tests:

```
make system
make test
```

Each first runs `.ci/install`, which installs the Debian and Python packages (requirements.txt) and checks that the tools are on PATH, and then builds what `make all` builds. `make system` runs the system bench at typical, the whole IP with its sequencer from a transmit request, on the netlist that signoff/intank.toml configures (the drawn core's folded extraction), and prints its carrier and output power. `make test` runs pytest. `.ci/run` does all of this from a clean build and then signs off every configuration in signoff/. The `.ci/run` on a clean clone of commit 8678511 with an empty HOME on an otherwise idle 8-core machine passed in 20 min 51 s with 133.2 CPU-min (user and system time of all its processes). It ended SIGNOFF OPEN for signoff/intank.toml with spec 42 of 47 and the faults 3 of 3, and SIGNOFF PASS for signoff/intank_core.toml. The ngspice runs of the command benches took 91.2 CPU-min of it: tuning 33.0, carrier 21.5, pushing 12.9, noise 9.6, system 8.7, bank 2.3, the planted faults 1.6, small-signal 1.1 and the tail 0.6, and the start-up deck with its 8 samples runs in signoff itself. The two runs before it, of commits 0ea440b and d48fc5c, took 229.5 and 285.9 CPU-min (33 min 43 s and 41 min 1 s) for nearly the same benches on a loaded machine, where each process's CPU time grows. So the run stays under the 150 CPU-min that lets a 2-core machine finish within CI's 120 minutes with room to spare only on an idle machine, and it has not been run on a 2-core machine (signoff/pending, ci_cpu). The benches that measure a steady carrier start it with a kick and the tuning bench steps one run through its codes (doc/design_notes.rst, Kicked and stepped runs), which took the whole run from 282 CPU-min and 48 min 12 s before.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at the typical, slow_cold and fast_hot corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make all` | leaf netlists (build/xschem), core netlist (build/netlist), co-simulation image (build/cosim), the drawn core's GDS and its folded extraction (build/layout) |
| `make system` | the system bench at typical (`signoff sim signoff/intank.toml system --corner typical`), its log in build/signoff/system |
| `make test` | pytest of the measurements, the model, the benches' figure picks, the netlists and the layout scripts |
| `make signoff` | `signoff run` on each configuration |
| `make reference` | the leaves' reference netlist for the netlist tests, written again whenever a schematic changes on purpose |
| `make oppoint` | the operating-point table of the page Operating point |
| `make logic`, `make flow` | the sequencer's bench and its OpenROAD flow on their own |
| `make bondwire` | the carrier bench with a 0.5 and a 2 nH vdd bond wire at slow_cold and fast_hot, recorded in the page vdd bond-wire range (20 min, 44 CPU-min on 8 shared cores) |
| `make crossings` | each block's shortest bench at the crossings of the corners (benches/crossings.toml), recorded in the page Crossings (37 min, 77 CPU-min on 8 shared cores) |
| `make model-sweep` | the model built at the typical process at 0.45 and 0.55 V and at -20 and 85 C against transistor carriers and power (benches/sweeps.toml), recorded in the page Model over supply and temperature |
| `make ripple` | 2 mVpp at 2 MHz on vdd for 1.2 us at each corner, both sidebands beside the model's, recorded in the page Supply ripple on transistors |
| `make tables` | the datasheet's results table, from the values of the last `signoff run signoff/intank.toml` (build/signoff/intank/spec/values.csv) |
| `make plots` | the datasheet's curves (tuning, carrier spectrum, start-up, pushing, spur, supply and temperature), from the bench outputs of that run and the recorded ripple and model sweeps |
| `make layout`, `make extraction` | the drawn core's GDS with its resistor markers, and its extraction with folded fingers named after the schematic (Drawing the core) |
| `make layout-plot` | doc/layout.png, generated from the drawn core's GDS |
| `make clean` | removes build/ |
| `signoff sim signoff/intank.toml BENCH --corner typical` | one bench at one corner while designing |
