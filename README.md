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

Every figure below comes from one `signoff run signoff/intank.toml` of this tree
(build/signoff/intank/spec/values.csv), on the schematic netlist with estimated wire loads, so
each is a transistor result of the schematic unless the row says model. The core is drawn
(layout/intank_core.tcl) and signoff/intank_core.toml passes its DRC, LVS and own row, but no row
of this table comes from its extraction yet, because the drawing is not yet fit for the carrier
(doc/layout.rst). Each row gives the typical value and the
worst of the three corners (typical tt 0.50 V 27 C, slow_cold ss 0.45 V -20 C, fast_hot ff
0.55 V 85 C) or of the mismatch samples, with its margin to the limit. Carriers come from
transients at a 4 ps Gear step and read about 3 MHz low at 2.44 GHz.

| Row | Limit | typical | Worst (corner) | Margin |
|---|---|---|---|---|
| system_typical, whole IP with the sequencer | at least -3 dBm | 1.32 | 1.32 (typical) | 4.3 dB |
| system_corners | at least -3 dBm | 1.32 | -0.32 (slow_cold) | 2.7 dB |
| system_band, its carrier (own row) | 2.40 to 2.4835 GHz | 2.443 | 2.443 (fast_hot) | 40 MHz |
| band_low | at most 2.40 GHz | 2.238 | 2.324 (fast_hot) | 76 MHz |
| band_high | at least 2.4835 GHz | 2.643 | 2.581 (slow_cold) | 97 MHz |
| band_overlap | at least 0 MHz | 10.0 | 10.0 (typical) | 10 MHz |
| model_frequency (model) | at most 5 MHz | 3.88 | 6.23 (slow_cold) | **missed by 1.2 MHz** |
| carrier_at_2g44 | 2.435 to 2.445 GHz | 2.4400 | 2.4389 (slow_cold) | 3.9 MHz |
| pout_high | at least -3 dBm | 1.31 | -0.32 (slow_cold) | 2.7 dB |
| pdc_high (vdd, vref and vddl) | at most 8 mW | 5.15 | typical only | 2.85 mW |
| hd2 | at most -40 dBc | -47.0 | -43.7 (slow_cold) | 3.7 dB |
| hd3 (stretch) | at most -40 dBc | -55.0 | -54.4 (slow_cold) | 14 dB |
| vgs_peak | at most 1.2 V | 0.910 | 0.912 (slow_cold) | 0.29 V |
| vgd_peak | at most 1.2 V | 0.871 | 1.135 (fast_hot) | 65 mV |
| pout_low | -12 to -8 dBm | -8.61 | -8.39 (fast_hot) | 0.39 dB |
| efficiency_low | at least 7 % | 9.17 | 7.52 (slow_cold) | 0.52 % |
| pushing | at most 50 MHz/V | 6.35 | 19.4 (fast_hot) | 31 MHz/V |
| supply_spur (model from the pushing) | at most -36 dBc | -50.7 | -44.5 (fast_hot) | 8.5 dB |
| startup | at most 100 ns | | 34.3 (slow_cold) | 66 ns |
| startup_mismatch | at most 100 ns | | 39.4 (slow_cold, 8 samples) | 61 ns |
| startup_noise, t90 from the noise level (own row) | at most 100 ns | | 54.6 (slow_cold, 8 samples) | 45 ns |
| startup_growth (own row) | at most 20 ns | 3.10 | 5.15 (slow_cold) | 15 ns |
| phase_noise (estimate, stretch) | at most -110 dBc/Hz | -123.0 | -122.6 (slow_cold) | 13 dB |
| hd2_notch (own row) | at most -30 dB | -33.0 | -31.3 (slow_cold) | 1.3 dB |
| hd2_notch_edges (own row) | at most -30 dB | -35.4 | -30.7 (fast_hot) | 0.7 dB |
| tank_hold (own row) | at least 1 mS | 16.5 | 2.67 (slow_cold) | 1.7 mS |
| vdd_wire, carrier in the vdd bond wire (own row) | at most 1 mA | 0.74 | 0.88 (fast_hot) | 0.12 mA |
| stress_vgs (own row) | at most 1.32 V | 1.205 | 1.325 (fast_hot) | **missed by 5 mV** |
| stress_vgd (own row) | at most 1.32 V | 1.205 | 1.325 (fast_hot) | **missed by 5 mV** |
| stress_vds (own row) | at most 1.32 V | 1.211 | 1.334 (fast_hot) | **missed by 14 mV** |
| stress_vgb (own row) | at most 1.32 V | 1.206 | 1.326 (fast_hot) | **missed by 6 mV** |
| tail_stability (own row) | at least 60 degrees | 81.8 | 81.4 (slow_cold) | 21 degrees |
| tail_start (own row) | at most 8 us | 4.40 | 7.19 (slow_cold) | 0.8 us |
| tail_mismatch (own row) | 2.32 to 3.14 mA | | 2.60 (typical, 8 samples) | 0.28 mA |
| bank_overlap_mismatch (own row) | at least 0 MHz | | 8.45 (typical, 8 samples) | 8.5 MHz |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 23.9, 0.20 | | 0.20 ns |
| flow_violations | 0 | 0 | | |

The misses are listed with their causes in signoff/pending, which `.ci/run` prints: the stress
rows at fast_hot, where vddl itself sits at the 1.32 V bound and a few millivolts of carrier on
the logic nodes put the switch gates and the en inverter over it, and the model's carrier at the
low range's highest codes at typical and slow_cold, above the band. The extracted core is the other open item: the present drawing lowers the band and, with its straps, stops the start (doc/layout.rst).
The per-corner table is doc/results_table.rst (`make tables`), and the recorded bond-wire,
crossing, model sweep and ripple runs are doc/bondwire.rst, doc/crossings.rst, doc/model_sweep.rst
and doc/ripple.rst.

The model (intank/model.py) takes its parameters from block runs at the same corner (benches/model_blocks.py) and solves the loop of the gate, source and drain networks with M1's large-signal gm and charge partials, so that its carrier includes M1's Miller and source terms. It is built at the three corners and compared with transistors on the carrier of every coarse code and on the output power of each range (doc/model.rst). It also gives the supply spur from the pushing measured on transistors, and phase noise as an estimate from .noise, the tank Q and the FM that gb's noise makes through the carrier's measured sensitivity to gb. `make model-sweep` builds it at the typical process at the ends of the supply and temperature ranges and compares it there (doc/model_sweep.rst), and `make ripple` runs the transistors with the ripple that the spur row assumes (doc/ripple.rst).

## Setting up and testing

On a fresh machine of this project's kind (the EDA tools, the kit under $PDK_ROOT and the OpenROAD flow under $FLOW_HOME come with the machine image), two commands run the IP and pass the tests:

```
make system
make test
```

Each first runs `.ci/install`, which installs the Debian and Python packages (requirements.txt) and checks that the tools are on PATH, and then builds what `make all` builds. `make system` runs the system bench at typical, the whole IP with its sequencer from a transmit request, on the netlist that signoff/intank.toml configures (the drawn core's folded extraction), and prints its carrier and output power. `make test` runs pytest. `.ci/run` does all of this from a clean build and then signs off every configuration in signoff/. Its last whole run, on a clean clone with an empty HOME, took 30 min 7 s on 8 cores and 185 CPU-min, above the 150 CPU-min that a 2-core machine allows with margin. The tuning bench was the largest part (about 96 CPU-min of ngspice), mostly the model's check of 32 transients a corner and its 200 ns reruns at slow_cold. The check now reads the tuning bench's own transients and runs again only what has not settled, which brought the bench to 55.5 CPU-min over the three corners (The model against transistors, CPU of the tuning bench). The whole run has not been timed again since.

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
| `make bondwire` | the carrier bench with a 0.5 and a 2 nH vdd bond wire at slow_cold and fast_hot, recorded in the page vdd bond-wire range |
| `make crossings` | each block's shortest bench at the crossings of the corners (benches/crossings.toml), recorded in the page Crossings |
| `make model-sweep` | the model built at the typical process at 0.45 and 0.55 V and at -20 and 85 C against transistor carriers and power (benches/sweeps.toml), recorded in the page Model over supply and temperature |
| `make ripple` | 2 mVpp at 2 MHz on vdd for 1.2 us at each corner, both sidebands beside the model's, recorded in the page Supply ripple on transistors |
| `make tables` | the datasheet's results table, from the values of the last `signoff run signoff/intank.toml` (build/signoff/intank/spec/values.csv) |
| `make plots` | the datasheet's curves (doc/tuning.png and doc/carrier.png at typical, doc/startup.png at slow_cold), from the bench outputs of that run |
| `make layout`, `make extraction` | the drawn core's GDS with its resistor markers, and its extraction with folded fingers named after the schematic (Drawing the core) |
| `make layout-plot` | doc/layout.png, generated from the drawn core's GDS |
| `make clean` | removes build/ |
| `signoff sim signoff/intank.toml BENCH --corner typical` | one bench at one corner while designing |
