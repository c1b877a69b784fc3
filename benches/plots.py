"""Datasheet plots from the bench outputs of the last signoff run (build/signoff/intank/spec)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from intank import measure

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "intank" / "spec"
DOC = ROOT / "doc"


def find(bench, corner, name):
    matches = sorted((RUNS / bench / corner).glob(f"**/{name}"))
    if not matches:
        raise FileNotFoundError(f"no {name} under {RUNS / bench / corner}; run signoff first")
    return matches[0]


def tuning(corner="typical"):
    record = json.loads(find("tuning", corner, "tuning.json").read_text())
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, high_range, colour in (("high", 1, "tab:blue"), ("low", 0, "tab:orange")):
        codes = np.arange(16)
        for fine, style in ((0, "-"), (31, "--")):
            estimate = [record["small_signal"][f"{high_range} {coarse} {fine}"] / 1e9 for coarse in codes]
            axis.plot(codes, estimate, style, color=colour, alpha=0.5,
                      label=f"{name} range, fine {fine} (small-signal)")
        measured = [(int(key.split()[1]), value / 1e9) for key, value in record["measured"].items()
                    if key.startswith(name) and value is not None]
        axis.plot(*zip(*sorted(measured)), "o", color=colour, markersize=3,
                  label=f"{name} range (transient)")
    axis.axhspan(2.40, 2.4835, color="grey", alpha=0.2)
    axis.set_xlabel("Coarse code")
    axis.set_ylabel("Carrier (GHz)")
    axis.set_title(f"Carrier against code, schematic, {corner} (tuning bench)", fontsize=9)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "tuning.png", dpi=110)


def startup(corner="slow_cold"):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, colour in (("high", "tab:blue"), ("low", "tab:orange")):
        t, values = measure.read_wrdata(find("startup", corner, f"startup_{name}.txt"), ["out", "en", "gate"])
        axis.plot(t * 1e9, values["out"], color=colour, linewidth=0.4, label=f"{name} range")
    axis.set_xlabel("Time (ns), en rises at 2 ns")
    axis.set_ylabel("out (V)")
    axis.set_title(f"Start-up from the held state, schematic, {corner} (startup bench)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "startup.png", dpi=110)


def carrier(corner="typical"):
    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=(7, 3.2))
    vectors = json.loads(find("carrier", corner, "carrier.json").read_text())["vectors"]
    for name, colour in (("high", "tab:blue"), ("low", "tab:orange")):
        t, values = measure.read_wrdata(find("carrier", corner, f"long_{name}.txt"), vectors)
        time, out = measure.window(t, values["out"], t[-1] - 40e-9, t[-1])
        f0 = measure.frequency(time, out)
        levels = [measure.dbm(amplitude) for amplitude in measure.harmonics(time, out, f0, 5)]
        last = time > time[-1] - 2e-9
        wave.plot((time[last] - time[-1]) * 1e9, out[last], color=colour, label=f"{name} range")
        spectrum.bar(np.arange(1, 6) + (0.2 if name == "low" else -0.2), np.array(levels) + 80, 0.4,
                     bottom=-80, color=colour, label=f"{name} range")
    wave.set_xlabel("Time before the end of the run (ns)")
    wave.set_ylabel("out (V)")
    wave.legend(fontsize=7)
    spectrum.set_xlabel("Harmonic")
    spectrum.set_ylabel("Power into 50 ohm (dBm)")
    spectrum.set_ylim(-80, 5)
    figure.suptitle(f"Carrier at 2.44 GHz, schematic, {corner} (carrier bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "carrier.png", dpi=110)


if __name__ == "__main__":
    try:
        tuning()
        startup()
        carrier()
    except (FileNotFoundError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
