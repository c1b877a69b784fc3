"""Datasheet tables from the sign-off configuration and a signoff run (make tables)."""

import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/intank.toml"
PENDING = "signoff/pending"
RUN = "build/signoff/intank"
DOC = ROOT / "doc"

GEAR = ("Carriers come from transients at a 4 ps Gear step, which reads a 2.44 GHz carrier about 3 MHz "
        "low.")

# Datasheet names of the rows
NAMES = {
    "system_typical": "Output power, whole IP with its sequencer, typical alone",
    "system_corners": "Output power, whole IP with its sequencer",
    "system_band": "Carrier, whole IP with its sequencer",
    "band_low": "Lowest carrier by code, worse range",
    "band_high": "Highest carrier by code, worse range",
    "band_overlap": "Overlap of neighbouring coarse codes",
    "bank_overlap_mismatch": "Overlap of neighbouring coarse codes (small-signal)",
    "model_frequency": "Model's carrier error, worst coarse code",
    "carrier_at_2g44": "Carrier at the 2.44 GHz code, high range",
    "pout_high": "Output power, high range",
    "pdc_high": "DC power, high range",
    "hd2": "Second harmonic, high range",
    "hd3": "Third harmonic, high range",
    "vgs_peak": "M1 gate-source peak, high range",
    "vgd_peak": "M1 gate-drain peak, high range",
    "pout_low": "Output power, low range",
    "efficiency_low": "DC-to-RF efficiency, low range",
    "pout_low_lower_edge": "Output power, low range, lower band edge",
    "efficiency_low_lower_edge": "DC-to-RF efficiency, low range, lower band edge",
    "pout_low_upper_edge": "Output power, low range, upper band edge",
    "efficiency_low_upper_edge": "DC-to-RF efficiency, low range, upper band edge",
    "pushing": "Supply pushing, high range",
    "supply_spur": "Spur for 2 mVpp at 2 MHz on vdd",
    "pushing_hot_low": "Supply pushing, high range, fast_hot at 0.45 V",
    "supply_spur_hot_low": "Spur for 2 mVpp at 2 MHz on vdd, fast_hot at 0.45 V",
    "startup": "Start-up, enable to 90 % of amplitude",
    "startup_mismatch": "Start-up over mismatch, enable to 90 % of amplitude",
    "startup_fine": "Start-up at the high fine codes, enable to 90 % of amplitude",
    "startup_fine_mismatch": "Start-up at the high fine codes over mismatch",
    "startup_noise": "Start-up from the noise level",
    "startup_growth": "Growth time constant at rest",
    "phase_noise": "Phase noise at 1 MHz offset",
    "hd2_notch": "Notch of T2 with Cz at 2f",
    "hd2_notch_edges": "Notch of T2 with Cz at 2f, band edges, loop held",
    "tank_hold": "Gate conductance with the tank held",
    "gb_supply_rejection": "Ripple on gb over ripple on vdd, 2 MHz",
    "tail_stability": "Phase margin of the tail amplifier",
    "tail_start": "Tail current settling from bias_en",
    "tail_mismatch": "Tail current, low range",
    "vdd_wire": "Carrier current in the vdd bond wire",
    "stress_vgs": "Gate-source peak, other thin-oxide devices",
    "stress_vgd": "Gate-drain peak, other thin-oxide devices",
    "stress_vds": "Drain-source peak, other thin-oxide devices",
    "stress_vgb": "Gate-bulk peak, other thin-oxide devices",
    "logic_bench": "Sequencer bench failures",
    "logic_reset": "Sequencer outputs unknown after reset",
    "flow_setup_slack": "Sequencer setup slack, routed",
    "flow_hold_slack": "Sequencer hold slack, routed",
    "flow_violations": "Sequencer routing, DRC and antenna violations",
}

# Benches that no corner bears on, and what their figures come from
WITHOUT_CORNERS = {"logic": "RTL simulation", "flow": "routed sequencer"}

FLOW_KINDS = ("setup", "hold", "port_setup", "port_hold")
FLOW_FIGURE = re.compile(r"(port_setup|port_hold|setup|hold)_slack_(\w+?)_ns")
PRINTED = re.compile(r"(\w+) = (\S+)")
TYPICAL_PROCESS = "tt"


class TableError(Exception):
    pass


# Configuration

def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} does not read as TOML: {error}") from None


def configuration(path, root=ROOT):
    """Corners, rows, benches and the netlist kind of a sign-off configuration and its included limits.

    Paths are relative to the project's root, as signoff reads them.
    """
    own = load_toml(Path(root) / path)
    if "include" not in own:
        raise TableError(f"{path} includes no limits file")
    limits = load_toml(Path(root) / own["include"])
    corners = limits.get("corner", []) + own.get("corner", [])
    if not corners:
        raise TableError(f"{path} and {own['include']} name no corner")
    rows = [dict(row, origin="specification") for row in limits.get("spec", [])]
    rows += [dict(row, origin="own") for row in own.get("spec", [])]
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path} and {own['include']} name a row twice")
    benches = {bench["name"]: bench for bench in own.get("bench", [])}
    layout = bool(own.get("library", {}).get("layout"))
    return {"path": str(path), "name": own.get("name", Path(path).stem), "root": Path(root),
            "limits": own["include"], "corners": corners, "rows": rows, "benches": benches,
            "layout": layout, "netlist": "extracted layout" if layout else "schematic"}


def bench_of(row, config):
    name = row["figure"].split(".")[0]
    if name not in config["benches"]:
        raise TableError(f"row {row['name']} names bench {name}, which {config['path']} does not list")
    return name


def source(row, config):
    """What a row's figure comes from: the model, the schematic, the extracted layout or the logic's own runs."""
    bench = bench_of(row, config)
    if config["benches"][bench].get("no_corners"):
        if bench not in WITHOUT_CORNERS:
            raise TableError(f"bench {bench} runs at no corner, and its figures have no source here")
        return WITHOUT_CORNERS[bench]
    if row.get("about", "").endswith("(model)"):
        return f"model on the {config['netlist']}"
    return config["netlist"]


def corners_of(row, config):
    """Corners where signoff runs a row: its own, the typical one for mismatch samples, or all."""
    names = [corner["name"] for corner in config["corners"]]
    if row.get("corners"):
        unknown = [name for name in row["corners"] if name not in names]
        if unknown:
            raise TableError(f"row {row['name']} names corners {unknown}, which the configuration lacks")
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner["name"] for corner in config["corners"]
                   if corner["process"] == TYPICAL_PROCESS and not any(key in corner for key in ("res", "cap", "hbt"))]
        if len(typical) != 1:
            raise TableError(f"row {row['name']} has samples, and the configuration has {len(typical)} typical corners")
        return typical
    return names


def places(row, config):
    """Where signoff writes a row's values: each corner, followed by every combination of its at settings."""
    settings = row.get("at", {})
    choices = [value if isinstance(value, list) else [value] for value in settings.values()]
    suffixes = ["".join(f" {name}={value:g}" for name, value in zip(settings, combination))
                for combination in itertools.product(*choices)]
    return {f"{corner}{suffix}": corner for corner in corners_of(row, config) for suffix in suffixes}


def name_of(row):
    if row["name"] not in NAMES:
        raise TableError(f"row {row['name']} has no datasheet name in benches/tables.py")
    return NAMES[row["name"]]


# Values of a run

def read_values(path):
    """{row: [(where, value, netlist)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{relative(path)} does not exist; run signoff run {CONFIG} first")
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{relative(path)} does not start with signoff's header row,where,value,unit,netlist")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise TableError(f"{relative(path)} line {number} has {len(line)} fields, not 5: {line}")
        row, where, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{relative(path)} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{relative(path)} line {number}: {row} is {text}")
        found.setdefault(row, []).append((where, value, netlist))
    if not found:
        raise TableError(f"{relative(path)} holds no value")
    return found


def check_netlists(values, config):
    """Refuse values from a run on another netlist than the configuration names now."""
    plain = {row["name"] for row in config["rows"]
             if not config["benches"][bench_of(row, config)].get("no_corners")}
    for name, entries in values.items():
        kinds = {netlist for _, _, netlist in entries}
        if config["layout"] and "schematic" in kinds:
            raise TableError(f"row {name} was simulated on the schematic, but {config['path']} names a layout: "
                             f"run signoff run {config['path']} again")
        if not config["layout"] and name in plain and kinds != {"schematic"}:
            raise TableError(f"row {name} was simulated on {', '.join(sorted(kinds))}, but {config['path']} "
                             f"names no layout: run signoff run {config['path']} again")


def margin(row, value):
    """Distance of a value inside the row's limits, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"row {row['name']} has neither min nor max")
    return min(sides)


def worst(row, numbers):
    return min(numbers, key=lambda value: margin(row, value))


def corner_values(row, values, config):
    """{corner: (worst value, number of samples or 0)} at each corner of the row, all present."""
    entries = values.get(row["name"])
    if not entries:
        raise TableError(f"row {row['name']} has no value in the run")
    known = places(row, config)
    grouped = {}
    for where, value, _ in entries:
        place, _, sample = where.partition(" sample ")
        if sample and not sample.isdigit():
            raise TableError(f"row {row['name']} has a value at {where!r}, which is not a corner or a sample")
        if place not in known:
            raise TableError(f"row {row['name']} has a value at {where!r}, not at {sorted(known)}")
        corner = known[place]
        grouped.setdefault(corner, {"values": [], "samples": set()})
        grouped[corner]["values"].append(value)
        if sample:
            grouped[corner]["samples"].add(sample)
    wanted = corners_of(row, config)
    if set(grouped) != set(wanted):
        raise TableError(f"row {row['name']} has values at {sorted(grouped)}, not at {sorted(wanted)}")
    found = {}
    for corner, group in grouped.items():
        if len(group["samples"]) != row.get("samples", 0):
            raise TableError(f"row {row['name']} has {len(group['samples'])} samples at {corner}, "
                             f"not {row.get('samples', 0)}")
        found[corner] = (worst(row, group["values"]), len(group["samples"]))
    return found


# Rows without a value

def pending_reasons(config):
    """{row: reason} of the spec rows that signoff/pending lists for this configuration.

    A key is NAME:CHECK or NAME:CHECK:ITEM with * allowed in NAME and ITEM, as signoff reads it.
    Keys without a colon are the project's own rows and name no sign-off row.
    """
    path = config["root"] / PENDING
    if not path.is_file():
        raise TableError(f"{PENDING} does not exist")
    listed = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise TableError(f"{PENDING} line {number} gives no reason: {line!r}")
        key, reason = fields
        parts = key.split(":")
        if len(parts) > 3:
            raise TableError(f"{PENDING} line {number} has a key of {len(parts)} parts: {key}")
        if len(parts) > 1:
            listed.append((parts, reason.strip()))
    reasons = {}
    for row in config["rows"]:
        for (name, check, *item), reason in listed:
            if fnmatchcase(config["name"], name) and check == "spec" and fnmatchcase(row["name"], (item or ["*"])[0]):
                reasons.setdefault(row["name"], reason)
    return reasons


def stretch_reason(row, run):
    """signoff's own reason for a stretch row without a value, from the run's report.json.

    A stretch row gates nothing, so signoff/pending cannot list it, and signoff notes its reason instead.
    """
    report = Path(run) / "report.json"
    if not report.is_file():
        raise TableError(f"stretch row {row['name']} has no value, and {relative(report)} does not exist "
                         f"to give the reason")
    try:
        notes = json.loads(report.read_text())["checks"]["spec"]["notes"]
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{relative(report)} holds no notes of the spec check") from None
    prefix = f"stretch row {row['name']}, not measured: "
    found = [note[len(prefix):] for note in notes if isinstance(note, str) and note.startswith(prefix)]
    if len(found) != 1:
        raise TableError(f"stretch row {row['name']} has no value, and {relative(report)} gives no reason for it")
    return found[0]


def unmeasured_reason(row, run, config, judged):
    """Why a row has no value: its pending row, or signoff's note of a stretch row. Any other row fails."""
    if not judged.get(row["name"], "").startswith("not measured"):
        raise TableError(f"row {row['name']} has no value in the run, but its status is "
                         f"{judged.get(row['name'])!r}, not 'not measured'")
    pending = pending_reasons(config)
    if row["name"] in pending:
        return pending[row["name"]]
    if row.get("stretch"):
        return stretch_reason(row, run)
    raise TableError(f"row {row['name']} has no value in the run and is not listed in {PENDING}")


# Numbers

def significant(value, digits=3):
    """A value to three significant figures, trailing zeros kept (0.200, 16.5, -123)."""
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{places}f}"
    if places and math.floor(math.log10(abs(float(text)))) > math.floor(math.log10(abs(value))):
        text = f"{value:.{places - 1}f}"
    return text


def shown(value, unit):
    # Carriers are given to 1 MHz, because three figures of 2.44 GHz cannot show a 10 MHz window
    if unit == "GHz":
        return f"{value:.3f}"
    if value == int(value) and abs(value) < 1000 and not unit:
        return f"{int(value)}"
    return significant(value)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def statuses(path, config):
    """signoff's own status of each row, from the table.md of the run, keyed by row name."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{relative(path)} does not exist")
    names = {row.get("about") or row["name"]: row["name"] for row in config["rows"]}
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise TableError(f"{relative(path)} has a line of {len(cells)} cells, not 8: {line!r}")
        if cells[0] not in names:
            raise TableError(f"{relative(path)} has a row {cells[0]!r} that the configuration lacks")
        found[names[cells[0]]] = cells[7]
    return found


def simple_table(header, lines):
    """An RST simple table; every cell must hold text."""
    for line in lines:
        if len(line) != len(header) or not all(str(cell).strip() for cell in line):
            raise TableError(f"table line {line} has an empty or missing cell")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, text(header), rule, *map(text, lines), rule]


def generated(inputs, command):
    return ["..", f"   Generated by {command} (benches/tables.py) from {inputs}.",
            "   Edit the generator, not this file.", ""]


# Runs

def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_label(run):
    """How a run folder was made: a whole signoff run leaves report.json, signoff sim does not."""
    run = Path(run)
    report = run / "report.json"
    if report.is_file():
        try:
            verdict = json.loads(report.read_text())["verdict"]
        except (ValueError, KeyError, TypeError):
            raise TableError(f"{report} holds no verdict") from None
        return f"signoff run ({relative(run)}, SIGNOFF {verdict})"
    return f"signoff sim ({relative(run)})"


def written(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise TableError(f"{folder} does not exist; the run holds no {bench} bench at {corner}")
    return folder


def pushing_codes(config, run, values):
    """The sentence that names the code at which each pushing row was read, from the bench's records.

    A place where a pushing row has a value must hold the bench's pushing.json with its code.
    """
    codes = {}
    for row in config["rows"]:
        if bench_of(row, config) != "pushing":
            continue
        for where, _, _ in values.get(row["name"], []):
            if where in codes:
                continue
            path = bench_folder(run, "pushing", where.replace(" ", "_").replace("=", "_")) / "pushing.json"
            try:
                coarse, fine = json.loads(path.read_text())["code"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise TableError(f"{relative(path)} gives no code: {error!r}") from error
            codes[where] = f"{int(coarse)}/{int(fine)}"
    if not codes:
        return ""
    places_text = ", ".join(f"high {code} at {where}" for where, code in codes.items())
    return (f"The pushing and the spur from it are read at the pushing bench's own 2.44 GHz code alone ({places_text}). "
            f"Other codes for the same carrier and the band's edges are not part of this run.")


def flow_slack(run):
    """Slack of each kind at each Liberty corner, and the worst figures, from the flow bench's output."""
    log = bench_folder(run, "flow", "typical") / "command.log"
    if not log.is_file():
        raise TableError(f"{log} does not exist")
    printed = {}
    for line in log.read_text().splitlines():
        match = PRINTED.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in printed:
            raise TableError(f"{log} prints {name} twice")
        try:
            printed[name] = float(text)
        except ValueError:
            raise TableError(f"{log}: {name} is {text!r}, not a number") from None
    slack = {}
    for name, value in printed.items():
        match = FLOW_FIGURE.fullmatch(name)
        if match:
            slack.setdefault(match.group(2), {})[match.group(1)] = value
    if not slack:
        raise TableError(f"{log} holds no slack of a Liberty corner")
    for corner, kinds in slack.items():
        if set(kinds) != set(FLOW_KINDS):
            raise TableError(f"{log} lacks {sorted(set(FLOW_KINDS) - set(kinds))} at {corner}")
    for name in ("setup_slack_ns", "hold_slack_ns", "violations"):
        if name not in printed:
            raise TableError(f"{log} prints no {name}")
    for kind in ("setup", "hold"):
        least = min(min(kinds[kind], kinds[f"port_{kind}"]) for kinds in slack.values())
        if not math.isclose(least, printed[f"{kind}_slack_ns"], abs_tol=1e-4):
            raise TableError(f"{log}: {kind}_slack_ns is {printed[f'{kind}_slack_ns']}, but the least "
                             f"{kind} slack of the Liberty corners is {least}")
    return slack, printed


def check_flow(row, value, printed):
    """The flow rows of values.csv and the flow bench's own output must be one run's."""
    name = row["figure"].split(".")[1]
    if name not in printed or not math.isclose(value, printed[name], abs_tol=1e-4):
        raise TableError(f"{row['name']} is {value:g} in values.csv, but the flow bench printed "
                         f"{name} = {printed.get(name)}")


# Tables

def results(config, run):
    """Every row of the configuration against its limit, from the run's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    values = read_values(path)
    check_netlists(values, config)
    extra = sorted(set(values) - {row["name"] for row in config["rows"]})
    if extra:
        raise TableError(f"{relative(path)} holds rows {extra} that {config['path']} does not")
    corners = [corner["name"] for corner in config["corners"]]
    slack, printed = flow_slack(run)
    judged = statuses(Path(run) / "spec" / "table.md", config)

    analog, logic, unmeasured = [], [], []
    for row in config["rows"]:
        unit = row.get("unit", "")
        if row["name"] not in judged:
            raise TableError(f"row {row['name']} has no status in the run's table.md")
        bench = bench_of(row, config)

        # Not measured
        if row["name"] not in values:
            reason = unmeasured_reason(row, run, config, judged)
            unmeasured.append((row, reason))
            if config["benches"][bench].get("no_corners"):
                logic.append([name_of(row), unit or "count", limit_text(row), "not measured", judged[row["name"]],
                              row["origin"], source(row, config)])
            else:
                wanted = corners_of(row, config)
                cells = ["not measured" if corner in wanted else "–" for corner in corners]
                analog.append([name_of(row), unit or "count", limit_text(row), *cells, judged[row["name"]],
                               row["origin"], source(row, config)])
            continue

        found = corner_values(row, values, config)
        if config["benches"][bench].get("no_corners"):
            (value, _), = found.values()
            text = shown(value, unit)
            if bench == "flow":
                check_flow(row, value, printed)

                # A slack row names the Liberty corner of its worst path
                kind = next((kind for kind in ("setup", "hold") if f"_{kind}_" in row["name"]), None)
                if kind:
                    where = min(slack, key=lambda corner: min(slack[corner][kind], slack[corner][f"port_{kind}"]))
                    text += f" at {where}"
            logic.append([name_of(row), unit or "count", limit_text(row), text, judged[row["name"]], row["origin"],
                          source(row, config)])
            continue
        cells = []
        for corner in corners:
            if corner not in found:
                cells.append("–")
                continue
            value, samples = found[corner]
            cells.append(shown(value, unit) + (f" (worst of {samples})" if samples else ""))
        analog.append([name_of(row), unit or "count", limit_text(row), *cells, judged[row["name"]], row["origin"],
                       source(row, config)])

    inputs = f"{relative(path)} and {config['path']}"
    lines = generated(inputs, "make tables")
    lines += simple_table(["Parameter", "Unit", "Limit", *corners, "Status", "Limit of", "Source"], analog)
    note = (f"Figures of {run_label(run)}, values.csv written {written(path)}, simulated on the "
            f"{config['netlist']} unless the source column names the model. A dash marks a corner that "
            f"the row does not run at, and a worst of N is the worst of N mismatch samples. {GEAR}")
    lines += ["", " ".join(part for part in (note, pushing_codes(config, run, values)) if part), ""]
    lines += simple_table(["Parameter", "Unit", "Limit", "Value", "Status", "Limit of", "Source"], logic)
    lines += ["", "The sequencer's rows come from the same run, once, at no process corner, and each slack is the "
              "worst of the flow's Liberty corners.", ""]
    lines += not_measured(unmeasured)
    return "\n".join(lines)


def not_measured(unmeasured):
    """The paragraph under the tables on rows without a value, with their reasons."""
    if not unmeasured:
        return []
    misses = sum(not row.get("stretch") for row, _ in unmeasured)
    stretch = len(unmeasured) - misses
    text = (f"A row marked not measured has no value in this run. It counts as a listed miss of the sign-off, "
            f"with the reason that {PENDING} gives, unless it is a stretch row, which gates nothing and takes "
            f"its reason from signoff's note in the run's report.json. Listed misses not measured: {misses}. "
            f"Stretch rows not measured: {stretch}.")
    lines = [text, ""]
    for row, reason in unmeasured:
        lines += [f"{name_of(row)} ({row['name']}{', stretch' if row.get('stretch') else ''})", f"   {reason}"]
    return lines + [""]


def corners_table(config):
    lines = generated(f"{config['path']} and {config['limits']}", "make tables")
    entries = []
    for corner in config["corners"]:
        passives = sorted({corner.get(part, "typical") for part in ("res", "cap", "hbt")})
        params = corner.get("params", {})
        if "vddl" not in params:
            raise TableError(f"corner {corner['name']} sets no vddl")
        entries.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                        f"{params['vddl']:.2f}", ", ".join(passives)])
    lines += simple_table(["Corner", "MOS", "vdd (V)", "Temperature (C)", "vddl (V)",
                           "Resistors, capacitors and HBT"], entries)
    return "\n".join(lines) + "\n"


def timing_table(run):
    slack, printed = flow_slack(run)
    log = bench_folder(run, "flow", "typical") / "command.log"
    lines = generated(f"the flow bench's command.log in {relative(run)}", "make tables")
    entries = [[corner, *(significant(slack[corner][kind]) for kind in FLOW_KINDS)] for corner in slack]
    lines += simple_table(["Liberty corner", "Setup (ns)", "Hold (ns)", "Setup, port paths (ns)",
                           "Hold, port paths (ns)"], entries)
    lines += ["", f"Slack of the routed sequencer, timed on the parasitics extracted from its layout "
              f"(6_final.spef), in the flow bench of {run_label(run)}, output written {written(log)}, with "
              f"{int(printed['violations'])} routing, DRC and antenna violations.", ""]
    return "\n".join(lines)


TABLES = ("results", "corners", "timing")


def command_line(module, kind, choices, arguments, error):
    """Arguments of make tables and make plots: what to write, of choices, and the run and folders."""
    parser = argparse.ArgumentParser(prog=f"python3 -m benches.{module}")
    parser.add_argument("chosen", nargs="*", metavar=f"{kind}s",
                        help=f"{kind}s to write, of {', '.join(choices)}; all by default")
    parser.add_argument("--run", default=RUN, help=f"signoff's output folder, {RUN} by default")
    parser.add_argument("--config", default=CONFIG, help=f"configuration, {CONFIG} by default")
    parser.add_argument("--root", default=ROOT, help="project root that the configuration's paths start from")
    parser.add_argument("--doc", default=DOC, help=f"folder that the {kind}s are written to")
    args = parser.parse_args(arguments)
    unknown = [name for name in args.chosen if name not in choices]
    if unknown:
        raise error(f"no {kind} {unknown}; there are {', '.join(choices)}")
    args.chosen = args.chosen or list(choices)
    return args


def main(arguments=None):
    args = command_line("tables", "table", TABLES, arguments, TableError)
    config = configuration(args.config, args.root)
    run = Path(args.root) / args.run
    writers = {
        "results": ("results_table.rst", lambda: results(config, run)),
        "corners": ("corners_table.rst", lambda: corners_table(config)),
        "timing": ("sequencer_timing.rst", lambda: timing_table(run)),
    }

    # Every table is made before any is written, so a failed input leaves the old ones whole
    texts = {writers[name][0]: writers[name][1]() for name in args.chosen}
    for file_name, text in texts.items():
        (Path(args.doc) / file_name).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
