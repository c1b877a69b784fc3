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

The leaf cells are xschem schematics in xschem/, assembled in ip/intank_core.spice (the core that will be drawn). ip/t1.spice and ip/t2.spice hold the lumped transformers (Q = 10 at 2.44 GHz, self-resonance at 12 GHz) and ip/intank.spice the IP. rtl/intank_seq.sv is the enable sequencer and tune-word register. doc/ has the datasheet, the operating point, the design review and the design notes.

## Results at typical

All figures below come from the last `signoff run signoff/intank.toml`
(build/signoff/intank/spec/values.csv), on the schematic netlist with estimated wire loads. The
last column says whether a figure is a transistor result or the model's. They are at the typical
corner (tt, 0.50 V, 27 C), except start-up, which the specification states at slow_cold
(ss, 0.45 V, -20 C). The slow and fast corners of every row are in doc/datasheet.rst.

| Figure | Value | Limit | Bench, corner, source |
|---|---|---|---|
| Carrier power after a transmit request, whole IP with the sequencer | -0.32 dBm | at least -3 dBm | system, typical, schematic |
| Lowest carrier by code, worse range | 2.263 GHz | at most 2.40 GHz | tuning, typical, schematic |
| Highest carrier by code, worse range | 2.700 GHz | at least 2.4835 GHz | tuning, typical, schematic |
| Least overlap of neighbouring coarse codes in the band | 12.3 MHz | at least 0 MHz | tuning, typical, schematic |
| Model against transistors, carrier, worst of 32 codes | 2.1 MHz | at most 5 MHz | tuning, typical, model and schematic |
| High range carrier set by code | 2.4393 GHz | 2.435 to 2.445 GHz | carrier, typical, schematic |
| High range output power | -0.20 dBm | at least -3 dBm | carrier, typical, schematic |
| High range DC power (vdd and vref) | 3.62 mW | at most 8 mW | carrier, typical, schematic |
| HD2 | -45.3 dBc | at most -40 dBc | carrier, typical, schematic |
| HD3 (stretch) | -50.6 dBc | at most -40 dBc | carrier, typical, schematic |
| Gate-source peak | 0.86 V | at most 1.2 V | carrier, typical, schematic |
| Gate-drain peak | 0.84 V | at most 1.2 V | carrier, typical, schematic |
| Low range output power | -9.60 dBm | -12 to -8 dBm | carrier, typical, schematic |
| Low range efficiency | 7.98 % | at least 7 % | carrier, typical, schematic |
| Supply pushing, high range | 20.5 MHz/V | at most 50 MHz/V | pushing, typical, schematic |
| Spur for 2 mVpp at 2 MHz on vdd | -43.9 dBc | at most -36 dBc | pushing, typical, model from the schematic's pushing |
| Start-up to 90 % of final amplitude, worse range | 22.7 ns | at most 100 ns | startup, slow_cold, schematic |
| Start-up over 8 mismatch samples, worst | 36.9 ns | at most 100 ns | startup, slow_cold, schematic |
| Phase noise at 1 MHz, an estimate (stretch) | -123.6 dBc/Hz | at most -110 dBc/Hz | noise, typical, model from .noise of the schematic |

At the slow and fast corners HD2 (-39.8 dBc at fast_hot) and the low-range efficiency (6.92 % at
slow_cold) are still missed, and the core is not drawn yet. Every open item, with its reason, is
in signoff/pending, which `.ci/run` prints.

The model (intank/model.py) takes its parameters from block runs at the same corner (benches/model_blocks.py) and solves the loop of the gate, source and drain networks with M1's large-signal gm and charge partials, so that its carrier includes M1's Miller and source terms. It predicts the carrier against code, supply and temperature, the output power of each range, the supply spur from the pushing measured on transistors, and phase noise as an estimate from .noise and the tank Q.

## Setting up and testing

On a fresh machine of this project's kind (the EDA tools, the kit under $PDK_ROOT and the OpenROAD flow under $FLOW_HOME come with the machine image):

```
.ci/install
make test
```

`.ci/install` installs the Debian and Python packages (requirements.txt) and checks that the tools are on PATH. `make test` builds the netlists from the schematics and the sequencer's co-simulation image, then runs pytest. `.ci/run` does all of this from a clean build and then signs off every configuration in signoff/. Its last whole run, on a clean clone with an empty HOME, took 16 min 39 s on 8 cores (100 CPU-min), most of it the tuning bench at slow_cold.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches at the typical, slow_cold and fast_hot corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make all` | leaf netlists (build/xschem), core netlist (build/netlist), co-simulation image (build/cosim) |
| `make test` | pytest of the measurements, the netlists and the layout scripts |
| `make signoff` | `signoff run` on each configuration |
| `make oppoint` | operating-point table, doc/operating_point_table.rst |
| `make logic`, `make flow` | the sequencer's bench and its OpenROAD flow on their own |
| `make layout`, `make extraction` | the drawn core's GDS with its resistor markers, and its extraction with folded fingers (doc/layout.rst); both fail until layout/intank_core.tcl exists |
| `signoff sim signoff/intank.toml BENCH --corner typical` | one bench at one corner while designing |
