"""Recorded sweeps too long for CI: the vdd bond-wire range and the crossings of the corners.

Each case is one `signoff sim` run in its own folder, and the page lists every row that the run
judged with signoff's own status, failures and runs that could not finish too.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
OUT = ROOT / "build" / "records"

BONDWIRE = [(corner, inductance) for corner in ("slow_cold", "fast_hot") for inductance in ("0.5e-9", "2e-9")]
CROSSINGS = ["cross_ss_cold", "cross_ff_hot_low", "cross_ss_bcs", "cross_ff_wcs"]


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
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "3",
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
        return " ".join(command), None, " / ".join(last) or f"exit {done.returncode}"
    found = []
    for line in summary.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"records: {summary} has a line of {len(cells)} cells: {line!r}")
        found.append({"about": cells[0], "value": cells[2], "unit": cells[3], "status": cells[7]})
    if not found:
        return " ".join(command), None, f"{summary} lists no row"
    return " ".join(command), found, ""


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
    for label, command, result, reason in cases:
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
    lines += ["Runs:", ""] + [f"- {label}: ``{command}``" for label, command, _, _ in cases] + [""]
    return "\n".join(lines), bool(failed)


def bondwire(chosen):
    cases = []
    for corner, inductance in chosen:
        label = f"{corner}, {float(inductance) * 1e9:g} nH"
        folder = OUT / f"bondwire_{corner}_{float(inductance) * 1e9:g}nh"
        cases.append((label, *run("signoff/intank.toml", "carrier", corner, folder, f"lbond={inductance}")))
    missing = [f"{corner}, {float(inductance) * 1e9:g} nH" for corner, inductance in BONDWIRE
               if (corner, inductance) not in chosen]
    intro = ["The carrier bench run with the vdd bond wire at both ends of its range (0.5 and 2 nH, with",
             "the bench's 0.5 ohm) at the slow and fast corners. Every row of the carrier bench is",
             "listed against its limit with signoff's status, misses included, and the status names the",
             "netlist that signoff simulated (the schematic, or the configured extraction). This page is",
             "written by ``make bondwire``. Carriers come from a 4 ps Gear step and read about 3 MHz low."]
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
    intro = ["Each block's shortest bench run once at the crossings of the specification's ranges, from",
             "benches/crossings.toml: slow and cold with the largest passives (cross_ss_cold), fast and",
             "hot at 0.45 V (cross_ff_hot_low), slow transistors with the smallest passives at 0.45 V and",
             "-20 C (cross_ss_bcs, the weakest loop with the band pushed up), and fast transistors with",
             "the largest passives at 0.55 V and 85 C (cross_ff_wcs, the highest stress with the band and",
             "the notch pushed down). vddl follows vdd to its own end of the range. The small-signal bench",
             "stands for the banks and the start-up, the carrier bench for the oscillator and the range",
             "switch. Every row of those benches is listed with signoff's status, misses included, and the",
             "status names the netlist that signoff simulated. This page is written by ``make crossings``.",
             "Carriers come from a 4 ps Gear step and read about 3 MHz low."]
    return page("Crossings", intro, cases, "benches/crossings.toml", missing)


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    chosen = os.environ.get("CASES", "").split()
    if kind == "bondwire":
        text, failed = bondwire([tuple(case.split(":")) for case in chosen] or BONDWIRE)
    elif kind == "crossings":
        benches = ["smallsignal", "carrier"] + (["tailbias"] if (ROOT / "benches" / "tailbias.py").is_file() else [])
        text, failed = crossings([tuple(case.split(":")) for case in chosen]
                                 or [(corner, bench) for corner in CROSSINGS for bench in benches])
    else:
        raise SystemExit("usage: python3 -m benches.records bondwire|crossings")
    DOC.mkdir(exist_ok=True)
    (DOC / f"{kind}.rst").write_text(text)
    if failed:
        raise SystemExit(f"records: some {kind} runs gave no figures, see doc/{kind}.rst")


if __name__ == "__main__":
    main()
