"""Shared parts of the intank command benches: decks, ngspice workers and carrier figures."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from intank import measure

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 3

# Failed-run log lines
FAILURES = re.compile(
    r"(^\s*error|fatal|timestep too small|singular matrix|could not find|unknown (sub)?circuit"
    r"|no such vector|gmin stepping failed|source stepping failed|transient op)",
    re.IGNORECASE | re.MULTILINE)

# ngspice warns of a singular matrix at a node between two extracted resistor segments and then
# finds the operating point by gmin stepping. Only a warning that such a completed rescue follows
# is let through; any other, or a failed rescue, still voids the run.
RESCUED = re.compile(
    r"warning: singular matrix:[^\n]*\n\s*note: starting dynamic gmin stepping\s*\n"
    r"\s*note: dynamic gmin stepping completed",
    re.IGNORECASE)

CPU_RECORD = "cpu_seconds.txt"
BATCH = 24
CODE_KEYS = {"high_range", "coarse_code", "fine_code"}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""

# Waveforms of a carrier run
CARRIER_VECTORS = {
    "out": "v(out)",
    "gate": "v(xip.gate)",
    "source": "v(xip.source)",
    "drain": "v(xip.drain)",
    "gb": "v(xip.gb)",
    "vdd": "v(vddp)",
    "idd": "i(Vdd)",
    "vref": "v(vrefp)",
    "iref": "i(Vref)",
    "vddl": "v(vddl)",
    "iddl": "i(Vvddl)",
}

# A 10 mA, 100 ps pulse across T1's secondary starts a run near its final amplitude within
# about 10 ns. Driven from gb to the gate, it leaves no net charge on the gate bias, which a pulse
# to ground does and which then pulls the carrier by several MHz for tens of ns.
KICK = "Ikick xip.gb xip.gate pulse(0 10m 1n 10p 10p 100p 1)"

# Default vdd bond wire
BOND_WIRE = "1n"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    temp: float


@dataclass
class Job:
    name: str
    params: dict
    vectors: dict
    analysis: list
    extra: list = field(default_factory=list)
    schedule: list = field(default_factory=list)
    batched: bool = False


def corner():
    """The corner that signoff runs this bench at, from its environment."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), header, netlist,
                  Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def flat(netlist):
    """Whether the netlist holds the core as one flat extraction rather than the schematic's leaves."""
    return not re.search(r"(?im)^\.subckt\s+dcopa\b", Path(netlist).read_text())


def inner(where, path):
    """The simulator's name of a node or device inside the core, from its schematic path (xbias.sense).

    The folded extraction names every net and device after its schematic path joined by
    underscores (xbias_sense, xosc_xm1), as Magic flattens names.
    """
    return "xip.xcore." + (path.replace(".", "_") if flat(where.netlist) else path)


def corner_value(name):
    """A number that signoff sets for the corner, such as SIGNOFF_VDDL."""
    try:
        return float(os.environ[f"SIGNOFF_{name}"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"SIGNOFF_{name} is unset or not a number") from error


def spice_number(text):
    """A SPICE number such as 2n, 0.5e-9 or 10meg."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text), re.IGNORECASE)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def bond_wire():
    """Inductance of the vdd bond wire in henries, from signoff's lbond parameter or the default."""
    return spice_number(os.environ.get("SIGNOFF_LBOND") or BOND_WIRE)


def bond_wire_ohm():
    """Series resistance of the fixture's vdd bond wire."""
    found = re.findall(r"(?im)^Rvdd\s+\S+\s+\S+\s+(\S+)\s*$", (ROOT / "benches" / "fixture.spice").read_text())
    if len(found) != 1:
        raise BenchError(f"benches/fixture.spice has {len(found)} Rvdd lines, 1 expected")
    return spice_number(found[0])


def tune_bits(coarse, fine):
    """Level of each tune pin, by its name in the fixture (coarse3, fine0), for one code."""
    bits = {f"coarse{bit}": int(coarse) >> bit & 1 for bit in range(4)}
    bits.update({f"fine{bit}": int(fine) >> bit & 1 for bit in range(5)})
    return bits


def stepped_fixture(schedule):
    """The fixture with its tune pins stepped through (start, coarse, fine) codes, 100 ps edges."""
    text = (ROOT / "benches" / "fixture.spice").read_text()
    levels = [(start, tune_bits(coarse, fine)) for start, coarse, fine in schedule]
    for pin in levels[0][1]:
        points = [f"0 {{{levels[0][1][pin]}*vddl}}"]
        for (_, before), (start, after) in zip(levels, levels[1:]):
            points.append(f"{start:g} {{{before[pin]}*vddl}} {start + 100e-12:g} {{{after[pin]}*vddl}}")
        pattern = re.compile(rf"(?m)^(V{pin} {pin}_src 0) .*$")
        text, count = pattern.subn(lambda match: f"{match.group(1)} pwl({' '.join(points)})", text)
        if count != 1:
            raise BenchError(f"benches/fixture.spice has {count} V{pin} sources, 1 expected")
    return text


def deck(job, where, following=()):
    """The deck of a job, and of the following jobs in the same run, each with its own parameters."""
    settings = {"lbond": f"{bond_wire():g}", **job.params}
    params = " ".join(f"{key}={value}" for key, value in settings.items())
    saves = " ".join(job.vectors.values())
    if job.analysis[0].startswith("tran"):
        saves_line = [f"save {saves}"]
    else:
        saves_line = []
    lines = [
        f"* intank {job.name}",
        f".include {where.header}",
        f".include {where.netlist}",
        f".include {ROOT}/ip/t1.spice",
        f".include {ROOT}/ip/t2.spice",
        f".include {ROOT}/ip/intank.spice",
        f".param {params}",
        stepped_fixture(job.schedule) if job.schedule else f".include {ROOT}/benches/fixture.spice",
        *job.extra,
        ".control",
        "option method=gear reltol=1e-4",
        *saves_line,
        *job.analysis,
        f"wrdata {job.name}.txt {saves}",
    ]
    current = job.params
    for other in following:
        lines.append("destroy all")
        changed = {key for key in other.params if other.params[key] != current.get(key)}
        if changed <= CODE_KEYS:
            lines += code_alters(other.params)
        else:
            lines += [*(f"alterparam {key}={value}" for key, value in other.params.items()), "reset"]
            current = other.params
        lines += [*other.analysis, f"wrdata {other.name}.txt {' '.join(other.vectors.values())}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def code_alters(params):
    """Lines that set the fixture's range and tune pins to a job's code without parsing the deck again.

    alterparam only takes effect after reset, which parses the kit's models again and costs
    several times a small-signal analysis, while alter sets a source in place.
    """
    vddl = corner_value("VDDL")
    levels = {"range": int(params["high_range"]), **tune_bits(params["coarse_code"], params["fine_code"])}
    return [f"alter v{pin} = {level * vddl:g}" for pin, level in levels.items()]


def run_deck(folder, name, text, names, outputs=None):
    """One ngspice run of a deck in its folder; the waveforms of the named vectors it writes.

    A deck that writes several files names them in outputs, and gets the waveforms of each.
    """
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT.format(pdk=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"))
    (folder / f"{name}.sp").write_text(text)
    for output in outputs or [name]:
        (folder / f"{output}.txt").unlink(missing_ok=True)

    # The child's own rusage gives its CPU time, which other workers do not disturb
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(folder / CPU_RECORD, "a") as record:
        record.write(f"{name} {usage.ru_utime + usage.ru_stime:.2f}\n")
    failure = log_failure(log_path.read_text())
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {code}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log_path}")

    if outputs is None:
        return measure.read_wrdata(folder / f"{name}.txt", names)
    return [measure.read_wrdata(folder / f"{output}.txt", names) for output in outputs]


def log_failure(log):
    """The first line of an ngspice log that voids its run, or None."""
    return FAILURES.search(RESCUED.sub("", log))


def cpu_records(folder):
    """(run, CPU seconds) of every ngspice run that run_deck recorded below folder."""
    records = []
    for path in sorted(folder.rglob(CPU_RECORD)):
        for line in path.read_text().splitlines():
            name, seconds = line.split()
            records.append((name, float(seconds)))
    return records


def simulate(jobs, where):
    """Run the jobs on up to WORKERS ngspice processes, one folder each, in the order given.

    Batched jobs that share their analysis share runs too, up to BATCH a run, because parsing the
    kit's models takes longer than a small-signal analysis.
    """
    local = threading.local()
    names = iter(range(WORKERS))
    lock = threading.Lock()

    groups = {}
    for index, job in enumerate(jobs):
        key = (tuple(job.analysis), tuple(job.extra), tuple(job.vectors.items())) if job.batched else index
        groups.setdefault(key, []).append(index)
    runs = []
    for indices in groups.values():
        size = min(BATCH, -(-len(indices) // WORKERS)) if jobs[indices[0]].batched else 1
        runs += [indices[start:start + size] for start in range(0, len(indices), size)]

    def work(indices):
        if not hasattr(local, "folder"):
            with lock:
                local.folder = where.folder / f"worker{next(names)}"
        first, *following = (jobs[index] for index in indices)
        if not following:
            return [run_deck(local.folder, first.name, deck(first, where), list(first.vectors))]
        return run_deck(local.folder, first.name, deck(first, where, following), list(first.vectors),
                        [first.name] + [job.name for job in following])

    results = [None] * len(jobs)
    with ThreadPoolExecutor(WORKERS) as pool:
        for indices, found in zip(runs, pool.map(work, runs)):
            for index, result in zip(indices, found):
                results[index] = result
    return results


def carrier_job(name, high_range, coarse, fine, stop=60e-9, nodes=(), kicked=False, **params):
    """A transient from the enable edge at 2 ns, with a 4 ps maximum step throughout, saving nodes too.

    A kicked run has en high from its operating point and starts from KICK instead.
    """
    vectors = dict(CARRIER_VECTORS)
    vectors.update({node: node for node in nodes if node not in vectors.values()})
    settings = dict(high_range=high_range, coarse_code=coarse, fine_code=fine, enable_at_start=int(kicked),
                    enable_time="2n", supply_step=0, step_up_time=1, step_down_time=2)
    settings.update(params)
    return Job(name, settings, vectors, [f"tran 4p {stop:g} 0 4p"], extra=[KICK] if kicked else [])


def stepped_job(name, high_range, codes, segment, lead):
    """A kicked transient that holds each (coarse, fine) code for one segment, in the order given.

    The first code also holds for lead before its segment, while the kick settles.
    """
    schedule = [(0, *codes[0])] + [(lead + index * segment, coarse, fine)
                                   for index, (coarse, fine) in enumerate(codes) if index]
    job = carrier_job(name, high_range, *codes[0], stop=lead + len(codes) * segment, kicked=True)
    job.schedule = schedule
    return job


def segments(t, values, count, segment, lead):
    """The waveforms of a stepped run cut into its segments, each with its own time axis."""
    parts = []
    for index in range(count):
        start = lead + index * segment if index else 0.0
        inside = (t >= start - 1e-15) & (t <= lead + (index + 1) * segment + 1e-15)
        parts.append((t[inside], {name: wave[inside] for name, wave in values.items()}))
    return parts


def rest_settings(high_range, coarse, fine):
    """Fixture settings with en high at the operating point and no supply step, for runs at rest."""
    return dict(high_range=high_range, coarse_code=coarse, fine_code=fine, enable_at_start=1, enable_time="1n",
                supply_step=0, step_up_time=1, step_down_time=2)


def admittance_job(name, high_range, coarse, fine):
    """Small-signal admittance into the gate node with the oscillator enabled at its rest bias."""
    return Job(name, rest_settings(high_range, coarse, fine), {"real": "real(y)", "imag": "imag(y)"},
               ["op", "ac lin 351 1.8g 3.2g", "let y = 1/v(xip.gate)"],
               extra=["Itest 0 xip.gate dc 0 ac 1"], batched=True)


def resonance(f, values):
    """Frequency, conductance and growth time constant where the gate susceptance crosses zero upwards.

    A negative conductance there means the loop starts. The growth time constant is the
    susceptance slope over minus the conductance, as for a parallel RLC tank.
    """
    conductance, susceptance = values["real"], values["imag"]
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size == 0:
        raise BenchError("gate susceptance has no resonance between 1.8 and 3.2 GHz")
    i = rising[np.argmin(conductance[rising])]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    frequency = f[i] + share * (f[i + 1] - f[i])
    g = conductance[i] + share * (conductance[i + 1] - conductance[i])
    slope = (susceptance[i + 1] - susceptance[i]) / (2 * np.pi * (f[i + 1] - f[i]))
    tau = slope / -g if g < 0 else np.inf
    return frequency, g, tau


def carrier(t, values, start, stop):
    """Carrier figures over [start, stop] of a carrier run."""
    def part(name):
        return measure.window(t, values[name], start, stop)[1]

    time = measure.window(t, values["out"], start, stop)[0]
    out = part("out")
    f0 = measure.frequency(time, out)
    first, second, third = measure.harmonics(time, out, f0, 3)
    supply = measure.average(time, -part("vdd") * part("idd"))
    reference = measure.average(time, -part("vref") * part("iref"))
    logic = measure.average(time, -part("vddl") * part("iddl"))
    wire, vdd_swing, gb_swing = (measure.harmonics(time, part(name), f0, 1)[0] for name in ("idd", "vdd", "gb"))
    figures = {
        "f_ghz": f0 / 1e9,
        "pout_dbm": measure.dbm(first),
        "pdc_mw": (supply + reference + logic) * 1e3,
        "hd2_dbc": measure.dbc(second, first),
        "hd3_dbc": measure.dbc(third, first),
        "vgs_peak_v": measure.peak(time, part("gate"), part("source")),
        "vgd_peak_v": measure.peak(time, part("gate"), part("drain")),
        "vdd_wire_ma": wire * 1e3,
        "vdd_swing_mvpp": 2 * vdd_swing * 1e3,
        "gb_swing_mvpp": 2 * gb_swing * 1e3,
        "pdc_parts_mw": {"vdd": supply * 1e3, "vref": reference * 1e3, "vddl": logic * 1e3},
    }
    figures["efficiency_pct"] = 100 * 10 ** (figures["pout_dbm"] / 10) / figures["pdc_mw"]
    return figures


def report(figures):
    """Print figures as signoff reads them, and nothing else of that form."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def main(bench):
    """Run a bench function and turn a failure into a message and a non-zero exit."""
    try:
        report(bench(corner()))
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
