"""Recorded sweeps too long for CI, each written as a page in doc/."""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
OUT = ROOT / "build" / "records"

BONDWIRE = [(corner, inductance) for corner in ("slow_cold", "fast_hot") for inductance in ("0.5e-9", "2e-9")]
CROSSINGS = ["cross_ss_cold", "cross_ff_hot_low", "cross_ss_bcs", "cross_ff_wcs", "cross_ss_hot", "cross_ff_cold"]
SWEEPS = "benches/sweeps.toml"

# Model sweep points
POINTS = {"typical_0v45": (0.45, 27), "typical": (0.50, 27), "typical_0v55": (0.55, 27),
          "typical_cold": (0.50, -20), "typical_hot": (0.50, 85)}
RIPPLE_CORNERS = ["typical", "slow_cold", "fast_hot", "cross_ff_hot_low"]


def rows(config):
    """Rows {name: row} of a configuration and of the files that it includes."""
    table = tomllib.loads((ROOT / config).read_text())
    found = rows(table["include"]) if "include" in table else {}
    found.update({row["name"]: row for row in table.get("spec", [])})
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def run(config, bench, corner, folder, at=None):
    """One signoff sim run; its values and statuses, or the reason it gave none."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    print(" ".join(command), file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)

    # signoff sim exits non-zero on a missed row too, so only a missing table means no figures
    summary = folder / "spec" / "table.md"
    if not summary.is_file():
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return " ".join(command), None, " / ".join(last) or f"exit {done.returncode}", netlists(folder)
    return " ".join(command), *table_rows(summary), netlists(folder)


def netlists(folder):
    return sorted(path.name for path in (folder / "netlists").glob("*.spice"))


def table_rows(summary):
    """Rows of signoff's spec/table.md; no rows is a reason, a garbled line an error."""
    found = []
    for line in summary.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"records: {summary} has a line of {len(cells)} cells: {line!r}")
        found.append({"about": cells[0], "value": cells[2], "unit": cells[3], "status": cells[7]})
    if not found:
        return None, f"{summary} lists no row"
    return found, ""


def run_record(config, bench, corner, folder, name):
    """One signoff sim run of a bench without rows; its own JSON record, or the reason it gave none."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    print(" ".join(command), file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    path = folder / "spec" / bench / corner / f"{name}.json"
    if done.returncode != 0 or not path.is_file():
        last = [line for line in (done.stdout + done.stderr).strip().splitlines() if line.strip()][-3:]
        return " ".join(command), None, " / ".join(last) or f"exit {done.returncode}"
    return " ".join(command), dict(json.loads(path.read_text()), netlists=netlists(folder)), ""


def table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    return [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule, *body, rule]


def page(title, intro, cases, config, missing):
    known = rows(config)
    lines = [title, "=" * len(title), "", *intro, ""]
    failed = []
    entries = []
    names = {row.get("about", ""): name for name, row in known.items()}
    for label, command, result, reason, _ in cases:
        if result is None:
            failed.append((label, command, reason))
            continue
        for entry in result:
            name = names.get(entry["about"], "")
            entries.append([label, name or entry["about"], entry["value"], entry["unit"], limit(known.get(name, {})),
                            entry["status"]])
    if entries:
        lines += table(["Case", "Row", "Value", "Unit", "Limit", "Status"], entries) + [""]
    if failed:
        lines += ["These runs gave no figures:", ""]
        lines += [f"- {label}: ``{command}`` ended with: {reason}" for label, command, reason in failed] + [""]
    if missing:
        lines += ["Not run in this record: " + "; ".join(missing) + ".", ""]
    lines += ["Runs:", ""] + [f"- {label}: ``{command}``, netlist {', '.join(names) or 'none'}"
                              for label, command, _, _, names in cases] + [""]
    return "\n".join(lines), bool(failed)


def bondwire(chosen):
    cases = []
    for corner, inductance in chosen:
        label = f"{corner}, {float(inductance) * 1e9:g} nH"
        folder = OUT / f"bondwire_{corner}_{float(inductance) * 1e9:g}nh"
        cases.append((label, *run("signoff/intank.toml", "carrier", corner, folder, f"lbond={inductance}")))
    missing = [f"{corner}, {float(inductance) * 1e9:g} nH" for corner, inductance in BONDWIRE
               if (corner, inductance) not in chosen]
    intro = ["We run the carrier bench with the vdd bond wire at both ends of its range, 0.5 and 2 nH with the",
             "bench's 0.5 ohm, at the slow and fast corners. Every row of the carrier bench is listed against",
             "its limit with signoff's status, misses included. Each run names the netlist that signoff",
             "simulated, which signoff/intank.toml sets to the drawn core's folded extraction. Carriers come",
             "from a 4 ps Gear step and read about 3 MHz low. ``make bondwire`` writes this page."]
    return page("vdd bond-wire range", intro, cases, "signoff/intank.toml", missing)


def crossings(chosen):
    benches = ["smallsignal", "carrier"] + (["tailbias"] if (ROOT / "benches" / "tailbias.py").is_file() else [])
    cases = []
    for corner, bench in chosen:
        if bench not in benches:
            raise SystemExit(f"records: {bench} is not a crossing bench, they are {benches}")
        folder = OUT / f"crossing_{corner}_{bench}"
        cases.append((f"{corner}, {bench}", *run("benches/crossings.toml", bench, corner, folder)))
    missing = [f"{corner}, {bench}" for corner in CROSSINGS for bench in benches if (corner, bench) not in chosen]
    intro = ["We run each block's shortest bench once at six crossings of the specification's ranges",
             "(benches/crossings.toml), with vddl at the same end of its range as vdd:",
             "",
             "- cross_ss_cold, slow and cold with the largest passives",
             "- cross_ff_hot_low, fast and hot at 0.45 V",
             "- cross_ss_bcs, slow transistors with the smallest passives at 0.45 V and -20 C, the weakest loop",
             "  with the band pushed up",
             "- cross_ff_wcs, fast transistors with the largest passives at 0.55 V and 85 C, the highest stress",
             "  with the band and the notch pushed down",
             "- cross_ss_hot, slow transistors with the largest passives at 0.45 V and 85 C, the weakest low range",
             "- cross_ff_cold, fast transistors with the smallest passives at 0.55 V and -20 C, the strongest low range",
             "",
             "The small-signal bench stands for the banks and the start-up, the carrier bench for the",
             "oscillator and the range switch, and the tail bias bench for the tail reference's loop and its",
             "start. Every row of those benches is listed with signoff's status, misses included. Each run",
             "names the netlist that signoff simulated, which signoff/intank.toml sets to the drawn core's",
             "folded extraction. Carriers come from a 4 ps Gear step and read about 3 MHz low.",
             "``make crossings`` writes this page."]
    return page("Crossings", intro, cases, "benches/crossings.toml", missing)


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def failures(cases):
    failed = [(label, command, reason) for label, command, record, reason in cases if record is None]
    if not failed:
        return []
    return (["These runs gave no figures:", ""]
            + [f"- {label}: ``{command}`` ended with: {reason}" for label, command, reason in failed] + [""])


def model_sweep(chosen):
    cases = []
    for point in chosen:
        if point not in POINTS:
            raise SystemExit(f"records: {point} is not a sweep point, they are {list(POINTS)}")
        folder = OUT / f"model_sweep_{point}"
        cases.append((point, *run_record(SWEEPS, "model_sweep", point, folder, "model_sweep")))
    title = "Model over supply and temperature"
    lines = [title, "=" * len(title), "",
             "We build the model from its block runs at the typical process at five points, the typical 0.50 V",
             "and 27 C, the supply's ends 0.45 and 0.55 V at 27 C, and the temperature's ends -20 and 85 C at",
             "0.50 V, with vddl at 1.2 V throughout (benches/sweeps.toml). At each point we hold it against",
             "transistor transients of coarse codes 0, 7 and 15 at fine 16 in both ranges, on the netlist that",
             "signoff supplied (named under Runs). A transient is read where its gate amplitude has settled, or",
             "runs again to 100 and then 200 ns, and one still growing is held to the model at its own",
             "amplitude without a power figure. Transient carriers come from a Gear step of at most 4 ps and",
             "read up to about 3 MHz low, and the model's carrier is taken to the transient's own step, the RMS",
             "of its steps in the window read. ``make model-sweep`` writes this page.", ""]
    entries = []
    found = {}
    for label, command, record, reason in cases:
        if record is None:
            continue
        for key, row in record.items():
            if key == "netlists":
                continue
            name, coarse, fine = key.split()
            found[(label, name, int(coarse))] = row
            error = None if row["transient_hz"] is None else (row["model_hz"] - row["transient_hz"]) / 1e6
            power = (row["model_dbm"] - row["transient_dbm"]) if row.get("transient_dbm") is not None else None
            vdd, temp = POINTS[label]
            how = "settled" if row["settled"] else "own amplitude"
            entries.append([label, f"{vdd:.2f}", f"{temp:g}", f"{name} {coarse}/{fine}",
                            number(row["transient_hz"] and row["transient_hz"] / 1e9, 4),
                            number(row["model_hz"] and row["model_hz"] / 1e9, 4), number(error, 2),
                            number(row.get("transient_dbm"), 2), number(row.get("model_dbm"), 2), number(power, 2),
                            f"{how}, {row['stop_ns']:g} ns"])
    if entries:
        lines += ["Carrier and output power, model against transistors:", ""]
        lines += table(["Point", "vdd V", "temp C", "Code", "Transistor GHz", "Model GHz", "Error MHz",
                        "Transistor dBm", "Model dBm", "Difference dB", "Read"], entries) + [""]

    # Supply and temperature slopes
    moves = []
    for axis, low, high, span, unit in (("supply", "typical_0v45", "typical_0v55", 0.1, "MHz/V"),
                                         ("temperature", "typical_cold", "typical_hot", 105, "kHz/C")):
        scale = 1e6 if unit == "MHz/V" else 1e3
        for name in ("high", "low"):
            for coarse in (0, 7, 15):
                ends = [found.get((point, name, coarse)) for point in (low, high)]
                if any(row is None or row["transient_hz"] is None for row in ends):
                    continue
                transistor = (ends[1]["transient_hz"] - ends[0]["transient_hz"]) / span / scale
                predicted = (ends[1]["model_hz"] - ends[0]["model_hz"]) / span / scale
                moves.append([axis, f"{name} {coarse}/16", f"{transistor:+.1f}", f"{predicted:+.1f}", unit])
    if moves:
        lines += ["The carrier's slope over the supply and over the temperature range, from the two end",
                  "points of each, on transistors and in the model:", ""]
        lines += table(["Axis", "Code", "Transistor", "Model", "Unit"], moves) + [""]
    lines += failures(cases)
    missing = [point for point in POINTS if point not in chosen]
    if missing:
        lines += ["Not run in this record: " + ", ".join(missing) + ".", ""]
    lines += ["Runs:", ""] + [f"- {label}: ``{command}``, netlist "
                              f"{', '.join(record['netlists']) if record else 'none'}"
                              for label, command, record, _ in cases] + [""]
    return "\n".join(lines), any(record is None for _, _, record, _ in cases)


def ripple(chosen):
    cases = []
    for corner in chosen:
        folder = OUT / f"ripple_{corner}"
        cases.append((corner, *run_record(SWEEPS, "ripple", corner, folder, "ripple")))
    title = "Supply ripple on transistors"
    lines = [title, "=" * len(title), "",
             "We run the high range at its 2.44 GHz code for 1.2 us with a sine of 2 mVpp at 2 MHz in series",
             "with the vdd source, ahead of the fixture's 0.5 ohm and 1 nH, and once more without it. The",
             "sidebands at 2 MHz from the carrier are read at the antenna over the two whole ripple periods",
             "from 0.19 to 1.2 us. The gate bias still settles in that time and moves the carrier, so the run",
             "without the ripple shows sidebands of its own. We therefore take the ripple's sidebands as the",
             "difference of the two runs' fitted sideband phasors, over the carrier. The model's sidebands",
             "come from the pushing bench's three runs at the same code (the supply_spur row), with FM and AM",
             "in phase. The ripple that reached the IP's vdd pin is the 2 MHz tone of the difference of the",
             "two runs there. ``make ripple`` writes this page.", ""]
    entries = []
    for corner, command, record, reason in cases:
        if record is None:
            continue
        net, plain, drift, model = record["net_dbc"], record["plain_dbc"], record["reference_dbc"], record["model"]
        entries.append([corner, f"{record['code'][0]}/{record['code'][1]}", f"{record['f_ghz']:.4f}",
                        f"{record['vdd_pin_mvpp']:.2f}", f"{net[0]:.1f}", f"{net[1]:.1f}", f"{plain[0]:.1f}",
                        f"{plain[1]:.1f}", f"{drift[0]:.1f}", f"{drift[1]:.1f}", f"{model['lower_dbc']:.1f}",
                        f"{model['upper_dbc']:.1f}", f"{record['pushing_mhz_per_v']:+.1f}"])
    if entries:
        lines += ["Sidebands in dBc, lower and upper:", ""]
        lines += table(["Corner", "Code", "Carrier GHz", "vdd pin mVpp", "Lower", "Upper", "Plain lower",
                        "Plain upper", "No ripple lower", "No ripple upper", "Model lower", "Model upper",
                        "Pushing MHz/V"], entries) + [""]
        lines += ["Lower and Upper are the ripple run less the run without it. Plain is the ripple run read",
                  "alone, and No ripple the run without it read alone. The limit of the supply_spur row is",
                  "-36 dBc, on the model's larger sideband.", ""]
    lines += failures(cases)
    missing = [corner for corner in RIPPLE_CORNERS if corner not in chosen]
    if missing:
        lines += ["Not run in this record: " + ", ".join(missing) + ".", ""]
    lines += ["Runs:", ""] + [f"- {label}: ``{command}``, netlist "
                              f"{', '.join(record['netlists']) if record else 'none'}"
                              for label, command, record, _ in cases] + [""]
    return "\n".join(lines), any(record is None for _, _, record, _ in cases)


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    chosen = os.environ.get("CASES", "").split()
    if kind == "bondwire":
        text, failed = bondwire([tuple(case.split(":")) for case in chosen] or BONDWIRE)
    elif kind == "crossings":
        benches = ["smallsignal", "carrier"] + (["tailbias"] if (ROOT / "benches" / "tailbias.py").is_file() else [])
        text, failed = crossings([tuple(case.split(":")) for case in chosen]
                                 or [(corner, bench) for corner in CROSSINGS for bench in benches])
    elif kind == "model_sweep":
        text, failed = model_sweep(chosen or list(POINTS))
    elif kind == "ripple":
        text, failed = ripple(chosen or RIPPLE_CORNERS)
    else:
        raise SystemExit("usage: python3 -m benches.records bondwire|crossings|model_sweep|ripple")
    DOC.mkdir(exist_ok=True)
    (DOC / f"{kind}.rst").write_text(text)
    if failed:
        raise SystemExit(f"records: some {kind} runs gave no figures, see doc/{kind}.rst")


if __name__ == "__main__":
    main()
