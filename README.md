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
(build/signoff/intank/spec/values.csv). Every row is simulated on the folded extraction of the
drawn core (make extraction) with the estimated inductance of its straps in ip/intank.spice, so
each is a transistor result of the extracted layout unless the row says model. Each row gives the
typical value and the worst of the three corners (typical tt 0.50 V 27 C, slow_cold ss 0.45 V
-20 C, fast_hot ff 0.55 V 85 C) or of the mismatch samples, with its margin to the limit. Carriers
come from transients at a 4 ps Gear step and read about 3 MHz low at 2.44 GHz.

| Row | Limit | typical | Worst (corner) | Margin |
|---|---|---|---|---|
| system_typical, whole IP with the sequencer | at least -3 dBm | 0.85 | 0.85 (typical) | 3.8 dB |
| system_corners | at least -3 dBm | 0.85 | -0.27 (slow_cold) | 2.7 dB |
| system_band, its carrier (own row) | 2.40 to 2.4835 GHz | 2.441 | 2.443 (slow_cold) | 41 MHz |
| band_low | at most 2.40 GHz | 2.288 | 2.363 (fast_hot) | 37 MHz |
| band_high | at least 2.4835 GHz | 2.629 | 2.607 (slow_cold) | 123 MHz |
| band_overlap | at least 0 MHz | 15.9 | 15.9 (typical) | 15.9 MHz |
| model_frequency (model) | at most 5 MHz | not measured | | **not measured** |
| carrier_at_2g44 | 2.435 to 2.445 GHz | 2.4387 | 2.4387 (typical) | 3.7 MHz |
| pout_high | at least -3 dBm | 0.85 | -0.27 (slow_cold) | 2.7 dB |
| pdc_high (vdd, vref and vddl) | at most 8 mW | 4.41 | typical only | 3.59 mW |
| hd2 | at most -40 dBc | -57.0 | -50.8 (slow_cold) | 10.8 dB |
| hd3 (stretch) | at most -40 dBc | -41.2 | -39.7 (slow_cold) | missed by 0.3 dB (stretch) |
| vgs_peak | at most 1.2 V | 0.881 | 0.947 (fast_hot) | 0.25 V |
| vgd_peak | at most 1.2 V | 0.853 | 1.197 (fast_hot) | 3 mV |
| pout_low | -12 to -8 dBm | -8.23 | -8.23 (typical) | 0.23 dB |
| efficiency_low | at least 7 % | 9.73 | 7.37 (fast_hot) | 0.37 % |
| pushing | at most 50 MHz/V | 56.8 | 56.8 (typical) | **missed by 6.8 MHz/V** |
| supply_spur (model from the pushing) | at most -36 dBc | -36.15 | -36.15 (typical) | 0.15 dB |
| startup | at most 100 ns | | 54.3 (slow_cold) | 46 ns |
| startup_mismatch | at most 100 ns | | 111.4 (slow_cold, sample 3 of 8) | **missed by 11 ns** |
| startup_noise, t90 from the noise level (own row) | at most 100 ns | | 147.5 (slow_cold, sample 3 of 8) | **missed by 47 ns** |
| startup_growth (own row) | at most 20 ns | 5.71 | 12.0 (slow_cold) | 8 ns |
| phase_noise (estimate, stretch) | at most -110 dBc/Hz | not measured | | not measured (stretch) |
| hd2_notch (own row) | at most -30 dB | -35.9 | -33.2 (slow_cold) | 3.2 dB |
| hd2_notch_edges (own row) | at most -30 dB | -35.8 | -30.2 (fast_hot) | 0.16 dB |
| tank_hold (own row) | at least 1 mS | 15.5 | 2.42 (slow_cold) | 1.4 mS |
| vdd_wire, carrier in the vdd bond wire (own row) | at most 1 mA | 0.52 | 0.52 (typical) | 0.48 mA |
| stress_vgs (own row) | at most 1.32 V | 1.234 | 1.357 (fast_hot) | **missed by 37 mV** |
| stress_vgd (own row) | at most 1.32 V | 1.234 | 1.357 (fast_hot) | **missed by 37 mV** |
| stress_vds (own row) | at most 1.32 V | 1.210 | 1.334 (fast_hot) | **missed by 14 mV** |
| stress_vgb (own row) | at most 1.32 V | 1.236 | 1.359 (fast_hot) | **missed by 39 mV** |
| tail_stability (own row) | at least 60 degrees | 76.2 | 75.7 (slow_cold) | 16 degrees |
| tail_start (own row) | at most 8 us | 4.45 | 7.26 (slow_cold) | 0.74 us |
| tail_mismatch (own row) | 2.32 to 3.14 mA | | 2.82 (typical, nearest of 8 samples to a limit) | 0.32 mA |
| bank_overlap_mismatch (own row) | at least 0 MHz | | 5.85 (typical, 8 samples) | 5.8 MHz |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| flow_setup_slack, flow_hold_slack (worst Liberty corner) | at least 0 ns | 23.5, 0.149 | | 0.149 ns |
| flow_violations | 0 | 0 | | |

The misses are listed with their causes in signoff/pending, which `.ci/run` prints: pushing at
typical, one mismatch sample of the start-up at the band's lower edge at slow_cold (both start-up
rows), the stress rows at fast_hot, where vddl itself sits at the 1.32 V bound and the en edge
couples about 36 mV into bias_en, and the model's carrier, which is not measured on the extraction
because the model finds no steady state at the high range's highest code. The crossing and
bond-wire records (doc/crossings.rst, doc/bondwire.rst) were made on the schematic before the core
was drawn and have not been run on the extraction. The per-corner table is doc/results_table.rst
(`make tables`), and doc/model_sweep.rst and doc/ripple.rst hold the model sweep and the ripple
run. The drawn core itself is recorded in doc/layout.rst.

The model (intank/model.py) takes its parameters from block runs at the same corner (benches/model_blocks.py) and solves the loop of the gate, source and drain networks with M1's large-signal gm and charge partials, so that its carrier includes M1's Miller and source terms. It is built at the three corners and compared with transistors on the carrier of every coarse code and on the output power of each range (doc/model.rst). It also gives the supply spur from the pushing measured on transistors, and phase noise as an estimate from .noise, the tank Q and the FM that gb's noise makes through the carrier's measured sensitivity to gb. `make model-sweep` builds it at the typical process at the ends of the supply and temperature ranges and compares it there (doc/model_sweep.rst), and `make ripple` runs the transistors with the ripple that the spur row assumes (doc/ripple.rst).

## Setting up and testing

On a fresh machine of this project's kind (the EDA tools, the kit under $PDK_ROOT and the OpenROAD flow under $FLOW_HOME come with the machine image), two commands run the IP and pass the tests:

```
make system
make test
```

Each first runs `.ci/install`, which installs the Debian and Python packages (requirements.txt) and checks that the tools are on PATH, and then builds what `make all` builds. `make system` runs the system bench at typical, the whole IP with its sequencer from a transmit request, on the netlist that signoff/intank.toml configures (the drawn core's folded extraction), and prints its carrier and output power. `make test` runs pytest. `.ci/run` does all of this from a clean build and then signs off every configuration in signoff/. On the extracted core the whole `signoff run signoff/intank.toml` took 52 min 30 s on 8 cores and 298 CPU-min in the working tree (spec 40 min, the three faults 12 min), twice the 150 CPU-min that a 2-core machine allows within CI's 120 minutes, so CI on a 2-core machine is not yet safe. The tuning bench is the largest part (103 CPU-min: 122 band transients of 60 ns at about 37 CPU-s each and 30 model-check transients), then the carrier (38), pushing (32, and 31 again in the decoupling fault), start-up with its 8 samples and small-signal (22) benches. A `.ci/run` on a clean clone before the tuning bench's time-out was raised to 60 minutes ended with SIGNOFF ERROR, because the tuning bench at fast_hot passed signoff's default 30 minutes; the model check now stops before its own transients when the model finds no steady state. The last `.ci/run`, on a clean clone of that tree with an empty HOME, passed in 48 min 12 s on 8 cores and 282 CPU-min (SIGNOFF OPEN for signoff/intank.toml with spec 30 of 38 and the faults 3 of 3, SIGNOFF PASS for signoff/intank_core.toml). `make tables` refuses that run, because model_frequency has no value in it, so doc/results_table.rst is still the table of the last schematic run and says so in its netlist column; the table above holds the extracted figures.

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
| `make plots` | the datasheet's curves (tuning, carrier spectrum, start-up, pushing, spur, supply and temperature), from the bench outputs of that run and the recorded ripple and model sweeps |
| `make layout`, `make extraction` | the drawn core's GDS with its resistor markers, and its extraction with folded fingers named after the schematic (Drawing the core) |
| `make layout-plot` | doc/layout.png, generated from the drawn core's GDS |
| `make clean` | removes build/ |
| `signoff sim signoff/intank.toml BENCH --corner typical` | one bench at one corner while designing |
