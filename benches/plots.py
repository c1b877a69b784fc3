"""Datasheet curves from a signoff run and the recorded sweeps (make plots)."""

import io
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin
from scipy.interpolate import CubicSpline

from benches import tables
from benches.post import RECORDS, enable_time
from benches.runner import CARRIER_VECTORS
from intank import measure

DOC = tables.DOC
RANGES = {"high": ("tab:blue", 1), "low": ("tab:orange", 0)}
BAND = (2.40, 2.4835)
GEAR = "carriers read about 3 MHz low (4 ps Gear step)"

# Colours are cut to a palette so that each PNG stays well under 100 kB
COLOURS = 96


class PlotError(Exception):
    pass


# Inputs

def run_source(run, config):
    """The netlist that a run simulated, which must be the one the configuration names now.

    signoff writes the schematic it simulates as CELL.schematic.spice and an extraction as CELL.spice.
    """
    netlists = sorted(path.name for path in (Path(run) / "netlists").glob("*.spice"))
    if not netlists:
        raise PlotError(f"{tables.relative(run)}/netlists holds no netlist, so its source is unknown")
    schematic = all(name.endswith(".schematic.spice") for name in netlists)
    extracted = not any(name.endswith(".schematic.spice") for name in netlists)
    if config["layout"] and not extracted or not config["layout"] and not schematic:
        raise PlotError(f"{tables.relative(run)} simulated {', '.join(netlists)}, but {config['path']} names "
                        f"the {config['netlist']}: run signoff again")
    return config["netlist"]


def find(run, bench, corner, name):
    """The one file of that name in a bench's folder at a corner."""
    folder = tables.bench_folder(run, bench, corner)
    matches = sorted(folder.glob(f"**/{name}"))
    if len(matches) != 1:
        raise PlotError(f"{len(matches)} files {name} under {tables.relative(folder)}, 1 expected")
    return matches[0]


def completed(run, bench, corner, figure, log="command.log"):
    """Refuse the output of a bench that did not finish: it must have printed its figure."""
    path = tables.bench_folder(run, bench, corner) / log
    text = path.read_text() if path.is_file() else ""
    if not re.search(rf"(?m)^{figure} = \S+$", text):
        raise PlotError(f"the {bench} bench at {corner} in {tables.relative(run)} printed no {figure}, "
                        f"so it did not finish")


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{tables.relative(path)} does not read as JSON: {error}") from None


def rst_table(path, caption):
    """Header and rows of the RST simple table that follows a caption line of a recorded page."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{tables.relative(path)} does not exist")
    lines = path.read_text().splitlines()
    if caption not in lines:
        raise PlotError(f"{tables.relative(path)} has no line {caption!r}")
    start = lines.index(caption) + 2
    if start + 2 >= len(lines) or not re.fullmatch(r"=+( +=+)*", lines[start]) or lines[start + 2] != lines[start]:
        raise PlotError(f"{tables.relative(path)}: no table after {caption!r}")
    rule = lines[start]
    spans = [match.span() for match in re.finditer(r"=+", rule)]

    def cells(line):
        # Text outside the columns would belong to no cell
        for (_, end), (next_start, _) in zip(spans, spans[1:] + [(len(line) + 1, 0)]):
            if line[end:next_start].strip():
                raise PlotError(f"{tables.relative(path)}: text between columns in {line!r}")
        return [line[begin:end].strip() for begin, end in spans]

    header = cells(lines[start + 1])
    rows = []
    for line in lines[start + 3:]:
        if line == rule:
            return header, rows
        if not line.strip():
            raise PlotError(f"{tables.relative(path)}: blank line inside the table after {caption!r}")
        rows.append(dict(zip(header, cells(line))))
    raise PlotError(f"{tables.relative(path)}: the table after {caption!r} has no closing rule")


def record_source(path):
    """Netlist of a recorded page, from its list of runs."""
    runs = re.findall(r"(?m)^- (\w+): ``([^`]+)``, netlist (.+)$", Path(path).read_text())
    if not runs:
        raise PlotError(f"{tables.relative(path)} lists no run with its netlist")
    kinds = set()
    for label, _, names in runs:
        for name in names.split(", "):
            if not name.endswith(".spice"):
                raise PlotError(f"{tables.relative(path)}: run {label} names no netlist ({names})")
            kinds.add("schematic" if name.endswith(".schematic.spice") else "extracted layout")
    if len(kinds) != 1:
        raise PlotError(f"{tables.relative(path)} mixes runs on the schematic and on the extracted layout")
    return kinds.pop()


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise PlotError(f"{what} is {text!r}, not a number") from None


# Output

def save(figure, path, inputs):
    """A PNG with its generator and inputs in its text chunks, ahead of the image data."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(COLOURS)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "make plots (benches/plots.py)")
    info.add_text("Description", f"Generated by make plots (benches/plots.py) from {inputs}")
    image.save(path, optimize=True, pnginfo=info)


def title(axis_or_figure, lines, source, label):
    words = "\n".join([*lines, f"{source}, {label}"])
    if hasattr(axis_or_figure, "suptitle"):
        axis_or_figure.suptitle(words, fontsize=8)
    else:
        axis_or_figure.set_title(words, fontsize=8)


# Curves of a signoff run

def tuning(run, config, doc, corner="typical"):
    source = run_source(run, config)
    completed(run, "tuning", corner, "f_low_ghz")
    record = read_json(find(run, "tuning", corner, "tuning.json"))
    figure, axis = plt.subplots(figsize=(6, 3.8))
    codes = np.arange(16)
    for name, (colour, high_range) in RANGES.items():
        try:
            for fine, style in ((0, "-"), (31, "--")):
                estimate = [record["small_signal"][f"{high_range} {coarse} {fine}"] / 1e9 for coarse in codes]
                axis.plot(codes, estimate, style, color=colour, alpha=0.5, linewidth=1,
                          label=f"{name} range, fine {fine}, small-signal")
            measured = sorted((int(key.split()[1]), value / 1e9) for key, value in record["measured"].items()
                              if key.split()[0] == name and value is not None)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise PlotError(f"tuning.json at {corner} lacks {error}") from None
        if not measured:
            raise PlotError(f"tuning.json at {corner} holds no carrier of the {name} range")
        axis.plot(*zip(*measured), "o", color=colour, markersize=3, label=f"{name} range, transient")
    axis.axhspan(*BAND, color="grey", alpha=0.2, label="2.40 to 2.4835 GHz")
    axis.set_xlabel("Coarse code")
    axis.set_ylabel("Carrier (GHz)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    title(axis, [f"Carrier against coarse code at fine 0 and 31, {corner}", GEAR], source,
          f"tuning bench of {tables.run_label(run)}")
    figure.tight_layout()
    save(figure, Path(doc) / "tuning.png", f"tuning.json at {corner} of {tables.run_label(run)}")


def spectrum(time, wave):
    """Frequencies and levels in dBm into 50 ohm of a Hann-windowed record, resampled at 1 ps.

    The record is padded to eight times its length, so that a tone between bins still reads its
    level within a few hundredths of a dB.
    """
    uniform = np.arange(time[0], time[-1], 1e-12)
    samples = CubicSpline(time, wave)(uniform)
    weights = np.hanning(samples.size)
    points = 8 * samples.size
    amplitude = 2 * np.abs(np.fft.rfft((samples - samples.mean()) * weights, points)) / weights.sum()
    frequency = np.fft.rfftfreq(points, 1e-12)
    power = amplitude ** 2 / (2 * 50) / 1e-3
    return frequency, 10 * np.log10(np.maximum(power, 1e-20))


def carrier(run, config, doc, corner="typical"):
    source = run_source(run, config)
    completed(run, "carrier", corner, "f_ghz")
    record = read_json(find(run, "carrier", corner, "carrier.json"))
    if "vectors" not in record:
        raise PlotError(f"carrier.json at {corner} lists no vectors")
    figure, (wave, levels) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for name, (colour, _) in RANGES.items():
        t, values = measure.read_wrdata(find(run, "carrier", corner, f"long_{name}.txt"), record["vectors"])
        time, out = measure.window(t, values["out"], t[-1] - 40e-9, t[-1])
        f0 = measure.frequency(time, out)
        harmonic = [measure.dbm(amplitude) for amplitude in measure.harmonics(time, out, f0, 5)]
        last = time > time[-1] - 2e-9
        wave.plot((time[last] - time[-1]) * 1e9, out[last], color=colour, linewidth=1,
                  label=f"{name} range, {f0 / 1e9:.4f} GHz")
        frequency, power = spectrum(time, out)
        shown = (frequency > 0.5e9) & (frequency < 13e9)
        levels.plot(frequency[shown] / 1e9, power[shown], color=colour, linewidth=0.6, alpha=0.7)
        distortion = f"HD2 {harmonic[1] - harmonic[0]:.1f}, HD3 {harmonic[2] - harmonic[0]:.1f} dBc"
        levels.plot(np.arange(1, 6) * f0 / 1e9, harmonic, "o", color=colour, markersize=3,
                    label=f"{name} range, {distortion}")
    wave.set_xlabel("Time before the end of the run (ns)")
    wave.set_ylabel("out (V)")
    wave.legend(fontsize=6, loc="lower left")
    levels.set_xlabel("Frequency (GHz)")
    levels.set_ylabel("Power into 50 ohm (dBm)")
    levels.set_ylim(-90, 10)
    levels.grid(alpha=0.3)
    levels.legend(fontsize=6)
    title(figure, [f"Antenna port at the 2.44 GHz code, last 40 ns, Hann window, {corner}", GEAR], source,
          f"carrier bench of {tables.run_label(run)}")
    figure.tight_layout()
    save(figure, Path(doc) / "carrier.png", f"carrier.json and long_*.txt at {corner} of {tables.run_label(run)}")


def corner_setting(config, corner, name):
    for entry in config["corners"]:
        if entry["name"] == corner:
            if name not in entry.get("params", {}):
                raise PlotError(f"corner {corner} sets no {name}")
            return entry["params"][name]
    raise PlotError(f"{config['path']} has no corner {corner}")


def startup(run, config, doc, corner="slow_cold"):
    source = run_source(run, config)
    completed(run, "startup", corner, "t90_ns", "post.log")
    vddl = corner_setting(config, corner, "vddl")
    figure, axes = plt.subplots(len(RECORDS), 1, figsize=(6.5, 5.6), sharex=True)
    settled = {}
    for axis, (name, label) in zip(axes, RECORDS.items()):
        colour = RANGES["low" if name == "low" else "high"][0]
        t, values = measure.read_wrdata(find(run, "startup", corner, f"startup_{name}.txt"), ["out", "en", "gate"])
        start = enable_time(t, values["en"], vddl)
        f0 = measure.frequency(*measure.window(t, values["out"], t[-1] - 20e-9, t[-1]))
        settle = settled[name] = measure.settle_time(t, values["out"], f0, start)
        time, amplitude = measure.envelope(*measure.window(t, values["out"], start, t[-1]), f0)
        axis.plot((t - start) * 1e9, values["out"], color=colour, linewidth=0.3, alpha=0.6)
        axis.plot((time - start) * 1e9, amplitude, color="black", linewidth=0.8, label="envelope")
        axis.axvline(settle * 1e9, color="black", linestyle=":", linewidth=0.8)
        axis.set_ylabel("out (V)")
        axis.text(0.99, 0.05, f"{label}, 90 % at {settle * 1e9:.1f} ns", transform=axis.transAxes,
                  ha="right", fontsize=7)
    axes[-1].set_xlabel("Time from en rising (ns)")
    axes[0].legend(fontsize=6, loc="upper left")
    title(figure, [f"Start-up from the held state, gate bias settled, {corner}"], source,
          f"startup bench of {tables.run_label(run)}")
    figure.tight_layout()
    save(figure, Path(doc) / "startup.png", f"startup_*.txt at {corner} of {tables.run_label(run)}")
    return settled


def carrier_track(t, out, starts, span):
    """Carrier in Hz over windows of one span from each start."""
    return np.array([measure.frequency(*measure.window(t, out, start, start + span)) for start in starts])


def pushing(run, config, doc, corner="typical", span=5e-9):
    source = run_source(run, config)
    completed(run, "pushing", corner, "pushing_mhz_per_v")
    record = read_json(find(run, "pushing", corner, "pushing.json"))
    try:
        window = [value * 1e-9 for value in record["window_ns"]]
        slope = record["signed_mhz_per_v"]
        code = record["code"]
    except (KeyError, TypeError) as error:
        raise PlotError(f"pushing.json at {corner} lacks {error}") from None
    runs = {name: measure.read_wrdata(find(run, "pushing", corner, f"pushing_{name}.txt"), list(CARRIER_VECTORS))
            for name in ("nominal", "up", "down")}
    t = runs["nominal"][0]

    # The carrier is tracked from well before the step, once the start-up is over
    starts = np.arange(max(window[0] - 60e-9, 20e-9), t[-1] - span, span / 2)
    nominal = carrier_track(runs["nominal"][0], runs["nominal"][1]["out"], starts, span)

    # The vdd pin carries carrier too, so its step is shown averaged over one carrier period
    grid = np.arange(t[0], t[-1], 4e-12)
    carrier_hz = measure.frequency(*measure.window(t, runs["nominal"][1]["out"], starts[0], t[-1]))
    period = max(round(1 / carrier_hz / 4e-12), 1)

    figure, (supply, shift) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True)
    moved = {"times": starts + span / 2}
    for name, colour, sign in (("up", "tab:red", "+"), ("down", "tab:green", "-")):
        time, values = runs[name]
        moved[name] = carrier_track(time, values["out"], starts, span) - nominal
        step = np.interp(grid, time, values["vdd"]) - np.interp(grid, t, runs["nominal"][1]["vdd"])
        averaged = np.convolve(step, np.ones(period) / period, "valid")
        supply.plot(grid[period // 2:period // 2 + averaged.size] * 1e9, averaged * 1e3, color=colour,
                    linewidth=0.8, label=f"{sign}10 mV step")
        shift.plot(moved["times"] * 1e9, moved[name] / 1e6, "o-", color=colour, markersize=2, linewidth=0.8,
                   label=f"{sign}10 mV step")
    for axis in (supply, shift):
        axis.axvspan(window[0] * 1e9, window[1] * 1e9, color="grey", alpha=0.2)
        axis.grid(alpha=0.3)
    supply.set_ylabel("vdd pin less\nno step (mV)")
    supply.set_ylim(-20, 20)
    supply.legend(fontsize=6)
    shift.set_ylabel("Carrier less\nno step (MHz)")
    shift.set_xlabel(f"Time (ns), carrier over {span * 1e9:g} ns windows, grey the figure's window")
    shift.text(0.01, 0.05, f"pushing {slope:+.1f} MHz/V at code {code[0]}/{code[1]}", transform=shift.transAxes,
               fontsize=7)
    title(figure, [f"High range at the 2.44 GHz code, vdd stepped by +10 and -10 mV, {corner}", GEAR], source,
          f"pushing bench of {tables.run_label(run)}")
    figure.tight_layout()
    save(figure, Path(doc) / "pushing.png", f"pushing.json and pushing_*.txt at {corner} of {tables.run_label(run)}")
    return moved


# Curves of the recorded sweeps

SWEEP_POINTS = {"supply": ["typical_0v45", "typical", "typical_0v55"], "temperature": ["typical_cold", "typical",
                                                                                      "typical_hot"]}
SWEEP_CODES = [f"{name} {coarse}/16" for name in RANGES for coarse in (0, 7, 15)]


def supply(doc, record=DOC / "model_sweep.rst"):
    source = record_source(record)
    _, rows = rst_table(record, "Carrier and output power, model against transistors:")
    found = {(row["Point"], row["Code"]): row for row in rows}
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.6), sharex="col")
    markers = {0: "o", 7: "s", 15: "^"}
    lines = {0: "-", 7: "--", 15: ":"}
    for column, (axis_name, points) in enumerate(SWEEP_POINTS.items()):
        where = "vdd V" if axis_name == "supply" else "temp C"
        for code in SWEEP_CODES:
            name, coarse = code.split()[0], int(code.split()[1].split("/")[0])
            missing = [point for point in points if (point, code) not in found]
            if missing:
                raise PlotError(f"{tables.relative(record)} has no {code} at {missing}")
            chosen = [found[(point, code)] for point in points]
            x = [number(row[where], f"{where} of {code}") for row in chosen]
            colour = RANGES[name][0]

            # Carrier as its move from the typical point, in MHz
            middle = number(found[("typical", code)]["Transistor GHz"], f"typical {code}")
            carriers = axes[0, column]
            carriers.plot(x, [(number(row["Model GHz"], f"model carrier of {code}") - middle) * 1e3 for row in chosen],
                          lines[coarse], color=colour, linewidth=0.8, alpha=0.8)
            carriers.plot(x, [(number(row["Transistor GHz"], f"carrier of {code}") - middle) * 1e3 for row in chosen],
                          markers[coarse], color=colour, markersize=4, markerfacecolor="none")

            # Power, where the transient settled; a run still growing at its end has no power figure
            power = axes[1, column]
            power.plot(x, [number(row["Model dBm"], f"model power of {code}") for row in chosen], lines[coarse],
                       color=colour, linewidth=0.8, alpha=0.8)
            settled = [(value, number(row["Transistor dBm"], f"power of {code} at {value:g}"))
                       for value, row in zip(x, chosen) if row["Read"].startswith("settled")]
            if settled:
                power.plot(*zip(*settled), markers[coarse], color=colour, markersize=4, markerfacecolor="none")
            if column == 0:
                axes[1, 1].plot([], [], markers[coarse] + lines[coarse], color=colour, markersize=4,
                                markerfacecolor="none", linewidth=0.8, label=f"{name} {coarse}/16")
    axes[0, 0].set_ylabel("Carrier minus the transistors'\nat 0.50 V, 27 C (MHz)")
    axes[1, 0].set_ylabel("Output power (dBm)")
    axes[1, 0].set_xlabel("vdd (V), 27 C")
    axes[1, 1].set_xlabel("Temperature (C), 0.50 V")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    axes[1, 1].legend(fontsize=6, ncol=2)
    title(figure, ["Typical process, coarse 0, 7 and 15 at fine 16, points transistors, lines model",
                   f"a missing power point had not settled, {GEAR}"], source, "record of make model-sweep")
    figure.tight_layout()
    save(figure, Path(doc) / "supply.png", f"{tables.relative(record)}, written by make model-sweep")


def spur(config, doc, record=DOC / "ripple.rst"):
    source = record_source(record)
    _, rows = rst_table(record, "Sidebands in dBc, lower and upper:")
    corners = [corner["name"] for corner in config["corners"]]
    found = {row["Corner"]: row for row in rows}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{tables.relative(record)} has no row of {missing}")
    limit = next(row["max"] for row in config["rows"] if row["name"] == "supply_spur")
    bars = (("Lower", "transistors, lower", "tab:blue", ""), ("Upper", "transistors, upper", "tab:blue", "//"),
            ("Model lower", "model, lower", "tab:orange", ""), ("Model upper", "model, upper", "tab:orange", "//"))
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for k, (column, label, colour, hatch) in enumerate(bars):
        levels = [number(found[corner][column], f"{column} at {corner}") for corner in corners]
        axis.bar(np.arange(len(corners)) + (k - 1.5) * 0.2, np.array(levels) + 90, 0.2, bottom=-90, color=colour,
                 hatch=hatch, edgecolor="white", label=label)
    axis.axhline(limit, color="black", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dBc")
    axis.set_xticks(np.arange(len(corners)),
                    [f"{corner}\ncode {found[corner]['Code']}" for corner in corners], fontsize=7)
    axis.set_ylabel("Sideband at 2 MHz offset (dBc)")
    axis.set_ylim(-90, -20)
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=6, ncol=3, loc="upper left")
    title(axis, ["2 mVpp at 2 MHz on vdd, high range at 2.44 GHz", "transistors: the ripple run less a run without it"],
          source,
          "record of make ripple")
    figure.tight_layout()
    save(figure, Path(doc) / "spur.png", f"{tables.relative(record)}, written by make ripple")


CURVES = ("tuning", "carrier", "startup", "pushing", "supply", "spur")


def main(arguments=None):
    args = tables.command_line("plots", "curve", CURVES, arguments, PlotError)
    config = tables.configuration(args.config, args.root)
    run = Path(args.root) / args.run
    doc = Path(args.doc)

    # Every curve is drawn before any is written, so a failed input leaves the old ones whole
    with tempfile.TemporaryDirectory() as folder:
        drawn = {
            "tuning": lambda: tuning(run, config, folder),
            "carrier": lambda: carrier(run, config, folder),
            "startup": lambda: startup(run, config, folder),
            "pushing": lambda: pushing(run, config, folder),
            "supply": lambda: supply(folder, doc / "model_sweep.rst"),
            "spur": lambda: spur(config, folder, doc / "ripple.rst"),
        }
        for name in args.chosen:
            drawn[name]()
        for name in args.chosen:
            shutil.copyfile(Path(folder) / f"{name}.png", doc / f"{name}.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, tables.TableError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
