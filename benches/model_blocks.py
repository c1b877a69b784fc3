"""Block runs that give the intank model its parameters, at the corner the bench runs at."""

import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from benches.runner import (ROOT, BenchError, Corner, Job, carrier_job, cpu_records, flat, inner, rest_settings,
                            run_deck, simulate)
from intank import measure, model

RANGES = {"high": 1, "low": 0}
NODES = {"gate": "xip.gate", "source": "xip.source", "drain": "xip.drain", "out": "out"}
SWEEP = (1.8e9, 3.4e9)
NETWORK_POINTS = 401
BANK_POINTS = 41
PIN_OHM = 500
CALIBRATION_F = 100e-15

# Driven run
# The high range's top codes settle near 0.85 V of gate swing on the extraction, so its drive
# runs to 1.1 V. The low range is held by its tail current and stays under 0.3 V.
DRIVE_V = {"high": (0.02, 1.1), "low": (0.01, 0.44)}
SETTLE = 2e-9
HOLD = 3e-9
RAMP = 17e-9
WINDOW_PERIODS = 6
GRID_POINTS = 48
SMOOTHING_ORDER = 5
GATE_CURRENT_TOLERANCE = 0.03

# A transient is read over its last 25 ns, or over the stretch of at least 10 ns at its end where
# the gate amplitude stays within 2% of its final value. 2% over 10 ns is the drift that 5% over
# 25 ns allows, and the shorter stretch takes a run that settled inside the window without letting
# a slower drift through.
WINDOW = 25e-9
SHORTEST = 10e-9
SETTLED = 0.05
BAND = SETTLED * SHORTEST / WINDOW
LONG_STOPS = (100e-9, 200e-9)

# M1's charge partials and branches
CHARGES = {
    "gs": (("cgs", "cgsol"), "gate", "source"),
    "gd": (("cgd", "cgdol"), "gate", "drain"),
    "gb": (("cgb",), "gate", None),
    "sg": (("csg", "cgsol"), "source", "gate"),
    "sd": (("csd",), "source", "drain"),
    "sb": (("csb", "cjs"), "source", None),
    "dg": (("cdg", "cgdol"), "drain", "gate"),
    "ds": (("cds",), "drain", "source"),
    "db": (("cdb", "cjd"), "drain", None),
}
REST_CODE = (7, 16)
OPERATING = sorted({name for names, _, _ in CHARGES.values() for name in names} | {"ids", "gm"})


def _complex(values):
    values = np.asarray(values, dtype=complex)
    return {"re": values.real.tolist(), "im": values.imag.tolist()}


# Netlists

def _edit(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{what}: {count} matches of {pattern!r} in the netlist, 1 expected")
    return text


def netlists(where, folder):
    """The passive network, the IP with an ammeter at M1's gate and copies of the gate's other MOS
    devices, and the gate's own capacitors.

    The network keeps M1's rest current as a DC source, because the low range's tail mirror
    needs it to sit in saturation, and loses the banks. The third part is dcopa without M1 from
    the schematic, or from the folded extraction the whole core without M1 and the banks, with
    its gate wiring, wrapped in dcopa's ports; the extraction's banks come with it as coarse_bank
    and fine_bank, their wiring included.
    """
    text = where.netlist.read_text()
    if flat(where.netlist):
        return flat_netlists(text, folder)
    network = _edit(text, r"^XM1 .*\n", "IM1 drain source dc {m1_rest}\n", "network")
    network = _edit(network, r"^xcoarse .*\n", "", "network")
    network = _edit(network, r"^xfine .*\n", "", "network")
    match = re.search(r"^\.subckt dcopa .*?^\.ends\b.*?$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("the netlist has no .subckt dcopa")
    lines = match.group(0).splitlines()
    m1 = [line for line in lines if line.startswith("XM1 ")]
    copy = own_copy(lines, m1[0] if m1 else None)
    driven = _edit(text, r"^XM1 drain gate ", "\n".join(copy) + "\nVgm1 gate gm1 0\nXM1 drain gm1 ", "driven run")
    fixed = _edit(match.group(0), r"^XM1 .*\n", "", "gate's own capacitors")
    fixed = _edit(fixed, r"^\.subckt dcopa ", ".subckt dcopa_fixed ", "gate's own capacitors")
    return write_netlists(folder, network, driven), fixed


def own_copy(lines, m1):
    """Copies of the MOS devices on the gate net other than M1, for the gate's swing term.

    Every terminal of a copy sits on a controlled source that follows its own net, so the copies
    load nothing of the driven run, and an ammeter (vown) reads the current that they draw at the
    gate. They are the hold switches, whose drain junctions and channels conduct at the high
    range's top swing, which the small-signal network cannot show.
    """
    devices = []
    for line in lines:
        words = line.split()
        if line is m1 or len(words) < 6 or not re.fullmatch(r"sg13_lv_[np]mos", words[5]):
            continue
        if "gate" in words[1:5]:
            devices.append(words)
    if not devices:
        raise BenchError("no MOS device but M1 sits on the gate net, so the gate's swing term has nothing to copy")
    nets = sorted({net for words in devices for net in words[1:5]})
    copy = ["Eown_gate own_drive 0 gate 0 1", "Vown own_drive own_gate 0"]
    copy += [f"Eown_{net} own_{net} 0 {net} 0 1" for net in nets if net != "gate"]
    copy += [" ".join([f"xown_{words[0]}", *(f"own_{net}" for net in words[1:5]), *words[5:]]) for words in devices]
    return copy


def own_current(where):
    return f"i(v.{'xip.xcore' if flat(where.netlist) else 'xip.xcore.xosc'}.vown)"


def write_netlists(folder, network, driven):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"network": folder / "network.spice", "driven": folder / "driven.spice"}
    paths["network"].write_text(network)
    paths["driven"].write_text(driven)
    return paths


def bank_lines(lines, prefix, pins):
    """Element lines that touch a net of the bank or one of its pins, and the rest.

    The pins' own wiring goes with the bank, because an off switch's gate overlap returns through
    its pin. Without the pin's 40 to 100 fF to vss and its neighbours, the fixture's 500 ohm
    alone gave the gate of low 0/0 0.08 mS more loss than an AC run of the core with its banks.
    """
    inside, outside = [], []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        nodes = words[1:3] if line[:1] in "CcRr" else words[1:-1]
        (inside if any(node.startswith(prefix) or node in pins for node in nodes) else outside).append(line)
    return inside, outside


def bank_subckt(lines, name, prefix, ports):
    """A bank of the flat core as its own subcircuit; nets of other blocks that it touches become vss."""
    body = []
    for line in lines:
        words = line.split()
        count = 3 if line[:1] in "CcRr" else len([word for word in words if "=" not in word]) - 1
        for index in range(1, count):
            if not (words[index].startswith(prefix) or words[index] in ports):
                words[index] = "vss"
        body.append(" ".join(words))
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])


def flat_netlists(text, folder):
    match = re.search(r"^\.subckt intank_core (.*?)$(.*?)^\.ends\b.*?$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("the netlist has no .subckt intank_core")
    ports = match.group(1).split()
    lines = [line for line in match.group(2).strip().splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise BenchError("the folded netlist has continuation lines, which the model's edits do not take")
    m1 = [line for line in lines if line.startswith("xosc_xm1 ")]
    if len(m1) != 1 or m1[0].split()[1:4] != ["drain", "gate", "source"]:
        raise BenchError("the folded netlist has no xosc_xm1 on drain, gate and source")
    coarse_pins = [f"coarse{bit}" for bit in reversed(range(model.COARSE_BITS))]
    fine_pins = [f"fine{bit}" for bit in reversed(range(model.FINE_BITS))]
    coarse, rest = bank_lines(lines, "xcoarse_", coarse_pins)
    fine, rest = bank_lines(rest, "xfine_", fine_pins)
    without = [line for line in rest if line is not m1[0]]

    def core(name, body):
        return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])

    network = text.replace(match.group(0), core("intank_core", without + ["IM1 drain source dc {m1_rest}"]))
    copy = own_copy(without, None)
    driven = text.replace(m1[0], "\n".join(copy) + "\nVgm1 gate xosc_gm1 0\n" + m1[0].replace(" gate ", " xosc_gm1 ", 1))
    wrapper = dict(zip(ports, ports))
    wrapper.update({port: "0" for port in ports if port not in ("vdd", "vss", "vddl", "en", "gate", "gb", "source",
                                                                  "drain", "out")})
    fixed = "\n".join([
        core("intank_core_fixed", without),
        ".subckt dcopa_fixed vdd vss vddl en gate gb source drain out source_tank",
        f"xfixed {' '.join(wrapper[port] for port in ports)} intank_core_fixed",
        ".ends dcopa_fixed",
        bank_subckt(coarse, "coarse_bank", "xcoarse_", ["gate", "vss", "vdd", *coarse_pins]),
        bank_subckt(fine, "fine_bank", "xfine_", ["gate", "vss", "vdd", *fine_pins]),
    ])
    return write_netlists(folder, network, driven), fixed


def device(where):
    """M1's PSP instance, for its operating point."""
    return f"@n.{inner(where, 'xosc.xm1')}.nsg13_lv_nmos"


def gate_current(where):
    return f"i(v.{'xip.xcore' if flat(where.netlist) else 'xip.xcore.xosc'}.vgm1)"


# Rest point

def rest_jobs(where):
    vectors = {"gate": "v(xip.gate)", **{name: f"{device(where)}[{name}]" for name in OPERATING}}
    return [Job(f"model_rest_{name}", rest_settings(high_range, *REST_CODE), vectors, ["tran 1p 2p"])
            for name, high_range in RANGES.items()]


def rest_terms(values):
    """M1's terms at rest from its operating point, for the first estimate of the band."""
    point = {name: float(values[name][-1]) for name in values}
    terms = {term: sum(point[name] for name in names) for term, (names, _, _) in CHARGES.items()}
    terms["gm"] = point["gm"]
    terms["gate_swing"] = 0
    return point, terms


# Passive network and banks

def network_jobs(rest_current):
    jobs = []
    for name, high_range in RANGES.items():
        for port, node in NODES.items():
            if port == "out":
                continue
            vectors = {}
            for probe, probe_node in NODES.items():
                vectors[f"{probe}_re"] = f"real(v({probe_node}))"
                vectors[f"{probe}_im"] = f"imag(v({probe_node}))"
            settings = dict(rest_settings(high_range, *REST_CODE), m1_rest=rest_current[name])
            jobs.append(Job(f"model_network_{name}_{port}", settings, vectors,
                            ["op", f"ac lin {NETWORK_POINTS} {SWEEP[0]:g} {SWEEP[1]:g}"],
                            extra=[f"Iinject 0 {node} dc 0 ac 1"]))
    return jobs


def network_impedance(results):
    """Impedance rows gate, source, drain, out against injections at gate, source, drain, per range."""
    tanks = {}
    for name in RANGES:
        frequencies = None
        impedance = {node: {} for node in NODES}
        for port in ("gate", "source", "drain"):
            f, values = results[f"model_network_{name}_{port}"]
            frequencies = f
            for node in NODES:
                impedance[node][port] = values[f"{node}_re"] + 1j * values[f"{node}_im"]
        tanks[name] = {"frequencies_hz": frequencies, "impedance": impedance}
    return tanks


def bank_deck(where, fixed, gate_dc):
    """Each bank alone at each of its codes and the gate's own capacitors, driven at the gate's DC level."""
    lines = ["* intank model banks", f".include {where.header}", f".include {where.netlist}", fixed,
             "Vvdd vdd 0 {vdd}", "Vvddl vddl 0 {vddl}"]
    probes = []

    def probe(name, range_name):
        lines.append(f"V{name} g{name} dc_{range_name} dc 0 ac 1")
        probes.append(name)

    # The bits go through the fixture's 500 ohm, because an off switch's gate overlap then floats
    # with its node and the all-off coarse bank reads about 25 fF less than with grounded pins
    def pins(name, states):
        nodes = []
        for pin, state in enumerate(states):
            lines.append(f"R{name}{pin} p{name}{pin} {'vddl' if state else '0'} {PIN_OHM}")
            nodes.append(f"p{name}{pin}")
        return " ".join(nodes)

    for range_name in RANGES:
        lines.append(f"Vdc_{range_name} dc_{range_name} 0 {gate_dc[range_name]:.9g}")
        for bank, bits in (("coarse", model.COARSE_BITS), ("fine", model.FINE_BITS)):
            # Pins top bit first
            for code in range(2 ** bits):
                levels = [code >> (bits - 1 - pin) & 1 for pin in range(bits)]
                name = f"{bank}_code{code}_{range_name}"
                probe(name, range_name)
                lines.append(f"x{name} g{name} 0 vdd {pins(name, levels)} {bank}_bank")
        name = f"fixed_{range_name}"
        probe(name, range_name)
        lines.append(f"x{name} vdd 0 vddl vddl g{name} dc_{range_name} 0 vdd 0 0 dcopa_fixed")
    probe("calibration", "high")
    lines.append(f"Ccalibration gcalibration 0 {CALIBRATION_F:g}")

    saves = " ".join(f"real(-i(v{name})) imag(-i(v{name}))" for name in probes)
    lines += [".control", f"ac lin {BANK_POINTS} {SWEEP[0]:g} {SWEEP[1]:g}", f"wrdata model_banks.txt {saves}",
              ".endc", ".end"]
    names = [f"{name}_{part}" for name in probes for part in ("re", "im")]
    return "\n".join(lines) + "\n", names


def bank_admittances(f, values):
    calibration = (values["calibration_im"] / (2 * np.pi * f)) / CALIBRATION_F
    if np.max(np.abs(calibration - 1)) > 0.005:
        raise BenchError(f"bank run misreads its 100 fF calibration capacitor by up to "
                         f"{np.max(np.abs(calibration - 1)) * 100:.2f}%")
    banks = {}
    for range_name in RANGES:
        banks[range_name] = {}
        for key in model.BANKS:
            name = f"{key}_{range_name}"
            banks[range_name][key] = values[f"{name}_re"] + 1j * values[f"{name}_im"]
    return banks


# Driven run

def drive_source(frequency, low, high):
    """B-source text: a sine held at the lowest amplitude while the tanks settle and for one window
    more, ramped to the highest and back down at the same rate.

    The amplitude never jumps, because a jump stalls ngspice's step control.
    """
    rate = (high - low) / RAMP
    start, peak = SETTLE + HOLD, SETTLE + HOLD + RAMP
    amplitude = f"({low:.9g} + {rate:.9g}*(max(time - {start:.9g}, 0) - 2*max(time - {peak:.9g}, 0)))"
    return [f"Bdrive drive 0 V = {amplitude}*sin(6.283185307179586*{frequency:.9g}*time)",
            "Cdrive drive xip.gate 1n"]


def driven_jobs(where, anchors):
    """One run per range and anchor, each from the rest point.

    The anchors do not share a run, because a ramp to large swing lifts the low range's source
    and tail bias, which takes tens of ns to return. Held at 0.01 V after such a ramp, M1 carried
    2.70 to 2.75 mA against 2.80 mA at rest, which lowered the small-signal Gm by 1 to 2%. The
    bias lags the ramp as well, so at 0.08 V M1's mean current runs 5% above its rest value on the
    rise and 2.5% below it on the fall, and the tables take both.
    """
    vectors = {"gate": "v(xip.gate)", "source": "v(xip.source)", "drain": "v(xip.drain)",
               "gate_current": gate_current(where), "own_current": own_current(where)}
    vectors.update({name: f"{device(where)}[{name}]" for name in OPERATING})
    return [Job(f"model_drive_{name}_{k}", rest_settings(high_range, *REST_CODE), vectors,
                [f"tran 4p {SETTLE + HOLD + 2 * RAMP:g} 0 4p"],
                extra=drive_source(frequency, *DRIVE_V[name]))
            for name, high_range in RANGES.items() for k, frequency in enumerate(anchors[name])]


def fundamental_terms(t, values, frequency, starts):
    """M1's terms in windows of whole periods, each a charge partial weighted by its branch's slope,
    and the admittance of the gate's own parts, as jw times their current over the gate's slope.

    On the ramp a branch's slope has the phasor (jw + a'/a) V rather than jw V, so dividing the
    current by jw V would add a conductance C a'/a, which at the low range's 0.04 V is 0.2 mS at
    the gate. Dividing by the slope's own phasor leaves the capacitance.
    """
    omega = 2 * np.pi * frequency
    splines = {name: CubicSpline(t, values[name]) for name in values}
    slopes = {node: splines[node].derivative() for node in ("gate", "source", "drain")}
    rows = []
    for start in starts:
        tau = start + np.arange(WINDOW_PERIODS * 128) / (128 * frequency)
        rotation = np.exp(-1j * omega * tau)
        sample = {name: spline(tau) for name, spline in splines.items()}
        slope = {node: spline(tau) for node, spline in slopes.items()}

        def phasor(signal):
            return 2 * np.mean(signal * rotation)

        voltage = {node: phasor(sample[node]) for node in ("gate", "source", "drain")}
        row = {"amplitude": abs(voltage["gate"])}
        predicted = np.zeros_like(tau)
        for term, (names, node, other) in CHARGES.items():
            capacitance = sum(sample[name] for name in names)
            branch = slope[node] - (slope[other] if other else 0)
            current = capacitance * branch
            row[term] = phasor(current) / phasor(branch)
            if node == "gate":
                predicted = predicted + current
        row["gm"] = phasor(sample["ids"]) / (voltage["gate"] - voltage["source"])
        row["gate_swing"] = 1j * omega * phasor(sample["own_current"]) / phasor(slope["gate"])
        measured = phasor(sample["gate_current"])
        row["gate_current_error"] = abs(phasor(predicted) - measured) / abs(measured)
        rows.append(row)
    return rows


def swing_table(rise, fall, grid):
    """The gate's swing term on the grid, the mean of the rise's and the fall's own interpolations.

    No polynomial goes through it, because its loss climbs from nothing to tens of mS over the top
    0.3 V of the high range's drive, and a fifth-order fit through that rings by 0.4 mS at small
    swing.
    """
    tables = []
    for rows in (rise, fall):
        rows = sorted(rows, key=lambda row: row["amplitude"])
        amplitude = np.array([row["amplitude"] for row in rows])
        value = np.array([row["gate_swing"] for row in rows])
        tables.append(np.interp(grid, amplitude, value.real) + 1j * np.interp(grid, amplitude, value.imag))
    return _complex((tables[0] + tables[1]) / 2)


def transistor_tables(runs, anchors):
    """Terms of M1 per anchor on one amplitude grid that every anchor's run covers."""
    segments, ramps = [], []
    for (t, values), frequency in zip(runs, anchors):
        last = t[-1] - WINDOW_PERIODS / frequency
        rows = fundamental_terms(t, values, frequency, np.arange(SETTLE, last, 0.25e-9))
        peak = max(range(len(rows)), key=lambda index: rows[index]["amplitude"])
        ramps.append((rows[:peak + 1], rows[peak:]))
        segments.append(sorted(rows, key=lambda row: row["amplitude"]))

    error = max(row["gate_current_error"] for rows in segments for row in rows)
    if error > GATE_CURRENT_TOLERANCE:
        raise BenchError(f"M1's charge partials miss its measured gate current by {error * 100:.1f}%")
    low = max(rows[0]["amplitude"] for rows in segments)
    high = min(rows[-1]["amplitude"] for rows in segments)
    if not high > low:
        raise BenchError("the driven run's segments share no gate amplitude")
    # Each term is a polynomial in amplitude through the rise's and the fall's windows together,
    # which averages the bias's lag on either ramp and the ripple that the ramps leave on the
    # supply and bias networks
    grid = np.linspace(low, high, GRID_POINTS)
    terms = {"gate_swing": [swing_table(rise, fall, grid) for rise, fall in ramps]}
    ripple = 0.0
    for term in model.M1_TERMS:
        terms[term] = []
        for rows in segments:
            amplitude = np.array([row["amplitude"] for row in rows])
            value = np.array([row[term] for row in rows])
            scaled = (amplitude - low) / (high - low)
            fitted = np.zeros(grid.size, dtype=complex)
            for part, unit in ((value.real, 1), (value.imag, 1j)):
                coefficients = np.polyfit(scaled, part, SMOOTHING_ORDER)
                fitted = fitted + unit * np.polyval(coefficients, (grid - low) / (high - low))
                if term == "gm":
                    residual = part - np.polyval(coefficients, scaled)
                    ripple = max(ripple, float(np.sqrt(np.mean(residual ** 2)) / np.mean(np.abs(value))))
            terms[term].append(_complex(fitted))
    return {"anchors_hz": list(anchors), "amplitudes_v": grid.tolist(), "terms": terms,
            "gate_current_error": error, "gm_ripple": ripple}


# Parameter file

def parameters(where):
    """Run every block of the model at this corner and write model_parameters.json beside the runs."""
    folder = where.folder / "model"
    paths, fixed = netlists(where, folder)
    driven = replace(where, netlist=paths["driven"])
    passive = replace(where, netlist=paths["network"])

    # Rest point and passive network
    rest = dict(zip(RANGES, simulate(rest_jobs(where), driven)))
    rest_point = {name: rest_terms(values) for name, (_, values) in rest.items()}
    jobs = network_jobs({name: f"{point['ids']:.6g}" for name, (point, _) in rest_point.items()})
    tanks = network_impedance({job.name: result for job, result in zip(jobs, simulate(jobs, passive))})

    # Banks at the gate's level
    gate_dc = {name: point["gate"] for name, (point, _) in rest_point.items()}
    text, names = bank_deck(where, fixed, gate_dc)
    bank_f, bank_values = run_deck(folder, "model_banks", text, names)
    banks = bank_admittances(bank_f, bank_values)

    sections = {}
    for name in RANGES:
        sections[name] = {"tank": {
            "frequencies_hz": tanks[name]["frequencies_hz"].tolist(),
            "impedance": {node: {port: _complex(values) for port, values in row.items()}
                          for node, row in tanks[name]["impedance"].items()},
            "bank_frequencies_hz": bank_f.tolist(),
            "banks": {key: _complex(values) for key, values in banks[name].items()}}}

    # Anchors from the rest band
    anchors = {}
    for name in RANGES:
        tank = model.Tank(sections[name]["tank"], f"{name} tank")
        terms = rest_point[name][1]
        top = tank.loop_frequency(0, 0, terms)
        bottom = tank.loop_frequency(15, 31, terms)
        # Large-signal carriers sit up to 2% below the rest point's, so the anchors reach lower
        anchors[name] = (0.97 * bottom, (0.97 * bottom + 1.01 * top) / 2, 1.01 * top)

    runs = iter(simulate(driven_jobs(where, anchors), driven))
    for name in RANGES:
        sections[name]["m1"] = transistor_tables([next(runs) for _ in anchors[name]], anchors[name])
        sections[name]["m1"]["drive_v"] = list(DRIVE_V[name])
        sections[name]["rest"] = rest_point[name][0]

    data = {"format": model.FORMAT, "corner": where.name, "vdd": where.vdd, "temp": where.temp, "ranges": sections,
            "cpu_seconds": sum(seconds for name, seconds in cpu_records(where.folder) if name.startswith("model_"))}
    (where.folder / "model_parameters.json").write_text(json.dumps(data))
    return data


def compare(built, range_name, coarse, fine, t, values, stop, window=WINDOW, unsteady=False):
    """One transient's carrier and output power against the model's, as the transient shows them.

    The transient is read over the window before stop. A settled run is held to the model's steady
    state. A run still growing is held to the model at the gate amplitude it passes through,
    because a slow start at slow_cold can leave a code mid-way at 60 ns, where its carrier is not
    yet the steady one; it has no power to compare. A run that its own bench found unsteady and
    whose swing falls through the window is a kick dying away: the transistors hold no carrier
    there, and its ringing is not compared.

    The model's carrier is taken to the transient's own time step, the RMS of its steps over the
    window read. The 4 ps bound is only an upper one, and at the high range's swing ngspice steps
    by 2.1 to 3.6 ps, where 4 ps would put the model 1 to 2 MHz low.
    """
    result = built.carrier(range_name, coarse, fine)
    start = stop - window
    try:
        frequency = measure.frequency(*measure.window(t, values["out"], start, stop))
        time, gate = measure.window(t, values["gate"], start, stop)
        amplitude = measure.envelope(time, gate, frequency)[1]
        settled_from = measure.settled_start(time, gate, frequency, BAND)
    except measure.MeasureError as error:
        if result.small_signal_gain < 1:
            return {"transient_hz": None, "model_hz": None, "settled": None, "gate_v": None,
                    "model_gate_v": result.amplitude_v, "model_starts": False}
        raise BenchError(f"{range_name} range code {coarse}/{fine} has no carrier in its transient ({error}), "
                         f"where the model starts with loop gain {result.small_signal_gain:.3f}") from error
    if amplitude.size < 10:
        raise BenchError(f"{range_name} range code {coarse}/{fine}: {amplitude.size} periods are too few to judge")

    settled = bool(settled_from <= time[0] or stop - settled_from >= SHORTEST)
    row = {"settled": settled, "model_gate_v": result.amplitude_v, "model_starts": bool(result.small_signal_gain > 1),
           "model_dbm": result.pout_dbm, "transient_dbm": None}
    half = amplitude.size // 2
    if unsteady and not settled and np.mean(amplitude[half:]) < np.mean(amplitude[:half]):
        row.update({"settled": None, "transient_hz": None, "model_hz": None, "gate_v": float(np.mean(amplitude)),
                    "dying": True, "small_signal_gain": result.small_signal_gain})
        return row
    if settled:
        time, out = measure.window(t, values["out"], settled_from, stop)
        frequency = measure.frequency(time, out)
        gate = measure.window(t, values["gate"], settled_from, stop)
        amplitude = measure.envelope(*gate, frequency)[1]
        row["transient_dbm"] = measure.dbm(measure.harmonics(time, out, frequency, 1)[0])
        circuit = result.frequency_hz
    else:
        circuit = built.carrier_at(range_name, coarse, fine, float(np.mean(amplitude)))
    read = t[(t >= (settled_from if settled else start)) & (t <= stop)]
    step = float(np.sqrt(np.mean(np.diff(read) ** 2)))
    row.update({"transient_hz": frequency, "model_hz": model.transient_carrier(circuit, step),
                "step_ps": step * 1e12, "gate_v": float(np.mean(amplitude)),
                "window_ns": [settled_from * 1e9 if settled else start * 1e9, stop * 1e9]})
    return row


def compared(where, built, runs, codes, stop, prefix, window=WINDOW, unsteady=()):
    """Model against a transient for each (range, coarse, fine) code, longer runs for those not settled.

    runs holds transients by code, each read over the window before its own end, and each code that
    it misses gets a run of its own to stop.
    """
    # A model that finds no steady state at some code stops the check before its transients run
    for code in codes:
        built.carrier(*code)

    missing = [code for code in codes if code not in runs]
    jobs = [carrier_job(f"{prefix}_{name}_c{coarse}_f{fine}", RANGES[name], coarse, fine, stop=stop)
            for name, coarse, fine in missing]
    waves = {code: runs[code] for code in codes if code in runs}
    waves.update(zip(missing, simulate(jobs, where)))
    rows = {}
    for code in codes:
        t, values = waves[code]
        end, read = (stop, WINDOW) if code in missing else (float(t[-1]), window)
        rows[code] = dict(compare(built, *code, t, values, end, window=read, unsteady=code in unsteady),
                          stop_ns=round(end * 1e9, 3), source="own" if code in missing else "given")

    # Longer runs for unsettled codes of own runs; a given run that has not settled is held to the
    # model at its own amplitude
    for longer in LONG_STOPS:
        again = [code for code, row in rows.items()
                 if row["settled"] is False and row["model_starts"] and row["source"] == "own"]
        jobs = [carrier_job(f"{prefix}_{name}_c{coarse}_f{fine}_{longer * 1e9:.0f}ns", RANGES[name], coarse, fine,
                            stop=longer)
                for name, coarse, fine in again]
        for code, (t, values) in zip(again, simulate(jobs, where)):
            rows[code] = dict(compare(built, *code, t, values, longer), stop_ns=round(longer * 1e9, 3),
                              source=rows[code]["source"])
    return rows


def figures(rows, where, name, band=None):
    """Largest carrier error in MHz, and the largest power difference of settled codes in each range.

    Both are model less transistor, the power with its sign. With a band, the power difference of
    the settled codes whose carrier lies inside it comes out too.
    """
    def key(code):
        return " ".join(str(part) for part in code)

    (where.folder / f"{name}.json").write_text(json.dumps({key(code): row for code, row in rows.items()}, indent=1))

    # Codes with a transient carrier
    compared_rows = {code: row for code, row in rows.items() if row["transient_hz"] is not None}
    code, error = model.largest_error({code: row["model_hz"] for code, row in compared_rows.items()},
                                      {code: row["transient_hz"] for code, row in compared_rows.items()})
    found = {"model_error_mhz": abs(error) / 1e6}
    notes = []
    for range_name in RANGES:
        settled = {code: row for code, row in rows.items() if code[0] == range_name and row["settled"]}
        groups = {"": settled}
        if band:
            groups["_band"] = {code: row for code, row in settled.items() if band[0] <= row["transient_hz"] <= band[1]}
        for suffix, group in groups.items():
            if not group:
                raise BenchError(f"{range_name} range has no settled transient{' in the band' if suffix else ''} "
                                 f"to compare output power with")
            difference = {code: row["model_dbm"] - row["transient_dbm"] for code, row in group.items()}
            worst = max(difference, key=lambda code: abs(difference[code]))
            found[f"model_pout_{range_name}{suffix}_db"] = difference[worst]
            notes.append(f"{range_name} range output power{' in the band' if suffix else ''}: largest difference "
                         f"{difference[worst]:+.2f} dB at {key(worst)}")

    def listed(codes):
        return ", ".join(key(code) for code in codes) or "none"

    longer = {stop: [code for code, row in rows.items() if row["stop_ns"] == round(stop * 1e9, 3)]
              for stop in LONG_STOPS}
    growing = [code for code, row in compared_rows.items() if not row["settled"]]
    silent = [code for code, row in rows.items() if row["transient_hz"] is None and not row.get("dying")]
    dying = ", ".join(f"{key(code)} ({row['small_signal_gain']:.3f})" for code, row in rows.items()
                      if row.get("dying")) or "none"
    print(f"model against transients: largest error {error / 1e6:+.2f} MHz at {key(code)}; "
          + "; ".join(f"run again to {stop * 1e9:.0f} ns: {listed(codes)}" for stop, codes in longer.items())
          + f"; compared at their own amplitude, still growing: {listed(growing)}; "
          f"started by neither: {listed(silent)}; dying on the transistors, with the model's loop gain at rest: "
          f"{dying}", file=sys.stderr)
    for note in notes:
        print(f"model against transients, {note}", file=sys.stderr)
    return found


def check(where, runs, window, band, fine=16, stop=60e-9, unsteady=()):
    """Model against transistors on every coarse code of both ranges, reusing the given transients.

    runs holds transients by (range, coarse, fine), each read over the window before its own end;
    each coarse code that none of them holds gets a run of its own at fine, to stop. unsteady names
    the given runs that held no steady carrier on the transistors.
    """
    try:
        built = model.load(parameters(where))
        held = {(name, coarse) for name, coarse, _ in runs}
        codes = sorted(runs) + [(name, coarse, fine) for name in RANGES for coarse in range(16)
                                if (name, coarse) not in held]
        rows = compared(where, built, runs, codes, stop, "model_check", window, unsteady)
        return figures(rows, where, "model_check", band)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from error


def supply_spur(record, step):
    """The model's spur for 2 mVpp at 2 MHz on vdd, from a pushing record."""
    try:
        return model.supply_spur(record, step, ripple_vpp=2e-3, offset=2e6)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from error


def carriers(parameters_data, fine=16):
    """Model carrier of every coarse code at one fine code, both ranges."""
    built = model.load(parameters_data)
    return {(name, coarse): built.carrier(name, coarse, fine) for name in RANGES for coarse in range(16)}


def summary(result):
    return {"f_ghz": result.frequency_hz / 1e9, "amplitude_v": result.amplitude_v, "settled": result.settled,
            "small_signal_gain": result.small_signal_gain,
            "source_ratio": [result.source_ratio.real, result.source_ratio.imag],
            "drain_ratio": [result.drain_ratio.real, result.drain_ratio.imag],
            "gm_ms": abs(result.gm_s) * 1e3, "fixed_ff": result.fixed_f * 1e15, "bank_ff": result.bank_f * 1e15,
            "m1_share_ff": result.m1_share_f * 1e15, "tank_ff": result.tank_f * 1e15,
            "inductance_nh": result.inductance_h * 1e9, "tank_frequency_ghz": result.tank_frequency_hz / 1e9,
            "drain_v": result.drain_v, "pout_dbm": result.pout_dbm}


def main():
    """Build the parameters of one corner outside signoff: python3 -m benches.model_blocks CORNER HEADER VDD TEMP."""
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 -m benches.model_blocks CORNER HEADER VDD TEMP")
    corner_name, header, vdd, temp = sys.argv[1], Path(sys.argv[2]).resolve(), float(sys.argv[3]), float(sys.argv[4])
    folder = ROOT / "build" / "model" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    where = Corner(corner_name, vdd, header, ROOT / "build" / "netlist" / "intank_core.spice", folder, temp)
    data = parameters(where)
    table = {f"{name} {coarse}": summary(result) for (name, coarse), result in carriers(data).items()}
    (folder / "model_carriers.json").write_text(json.dumps(table, indent=1))
    for key, row in table.items():
        print(f"{key:8s} {row['f_ghz']:.4f} GHz  gate {row['amplitude_v']:.3f} V  {row['pout_dbm']:.2f} dBm")
    print(f"block runs: {data['cpu_seconds']:.1f} CPU-s")


if __name__ == "__main__":
    main()
