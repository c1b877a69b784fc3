"""Figures of the plain decks, from the waveforms that each deck writes into its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from benches.runner import BenchError, corner_value, resonance
from intank import measure

LIMIT = 100e-9
FINE_RECORDS = ("fine_edge", "fine_mid")

# What each record of the start-up deck starts, in the deck's order
RECORDS = {
    "high": "high range, lower band edge, fine 0",
    "fine_edge": "high range, lower band edge, fine bank full",
    "fine_mid": "high range, 2.44 GHz, fine bank mostly on",
    "low": "low range, lower band edge",
}
NOISE_BAND = (1.8e9, 3.2e9)
BOLTZMANN = 1.380649e-23


class NoGrowth(measure.MeasureError):
    """The gate admittance at rest shows no negative conductance, so the tank never grows."""


def folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise measure.MeasureError("SIGNOFF_DIR is unset")
    return Path(os.environ["SIGNOFF_DIR"])


def enable_time(t, en, vddl):
    """First time the en pin crosses half the logic level upwards."""
    above = (en[:-1] < vddl / 2) & (en[1:] >= vddl / 2)
    if not above.any():
        raise measure.MeasureError("en never rises")
    i = above.argmax()
    return t[i] + (vddl / 2 - en[i]) * (t[i + 1] - t[i]) / (en[i + 1] - en[i])


def final_amplitude(t, v, span=20e-9):
    """Mean amplitude over the whole periods of the last span of a record."""
    time, wave = measure.window(t, v, t[-1] - span, t[-1])
    f0 = measure.frequency(time, wave)
    return float(np.mean(measure.envelope(time, wave, f0)[1]))


def noise_start(name, t, gate, temperature):
    """t90 from the noise level: growth from the gate admittance, noise from .noise, amplitude from the run.

    The noise level is the smaller of the held tank at the enable edge and the growing tank at rest,
    each integrated over NOISE_BAND, because the smaller one gives the longer t90.
    """
    f, admittance = measure.read_wrdata(folder() / f"startup_{name}_ac.txt", ["real", "imag"])
    frequency, conductance, tau = resonance(f, admittance)
    if not math.isfinite(tau):
        raise NoGrowth(f"{name} range: gate conductance {conductance * 1e3:.3f} mS at rest, so it never grows")
    capacitance = tau * -conductance / 2
    levels = {}
    for state in ("held", "grow"):
        f, noise = measure.read_wrdata(folder() / f"startup_{name}_{state}_noise.txt", ["onoise"])
        levels[state] = measure.integrated_noise(f, noise["onoise"], *NOISE_BAND)
    amplitude = final_amplitude(t, gate)
    level = min(levels.values())
    return {"f_ghz": frequency / 1e9, "g_ms": conductance * 1e3, "tau_ns": tau * 1e9, "c_pf": capacitance * 1e12,
            "amplitude_v": amplitude, "held_uv": levels["held"] * 1e6, "grow_uv": levels["grow"] * 1e6,
            "ktc_uv": math.sqrt(BOLTZMANN * temperature / capacitance) * 1e6,
            "t90_noise_ns": measure.noise_t90(tau, amplitude, level) * 1e9}


def startup_figures(settle, growth):
    """Worse-range figures from each range's enable-to-carrier time in seconds and its start from noise.

    growth holds only the ranges whose tank grows. Without growth in both ranges the noise figures
    are left out, so that their row fails as not measured while the enable-to-carrier time still stands.
    """
    worst = max(settle.values())
    if set(growth) != set(settle):
        return {"t90_ns": worst * 1e9}
    slowest = max(growth.values(), key=lambda entry: entry["t90_noise_ns"])
    return {"t90_ns": worst * 1e9, "t90_noise_ns": slowest["t90_noise_ns"],
            "tau_ns": max(entry["tau_ns"] for entry in growth.values()),
            "noise_uv": min(slowest["held_uv"], slowest["grow_uv"]), "ktc_uv": slowest["ktc_uv"]}


def settle(name, vddl):
    """Enable-to-carrier time in seconds of one record, and its waveforms.

    A run with no settled carrier in its record counts as the whole record after enable, which is
    above the limit, so the row fails with a figure rather than no figure.
    """
    t, values = measure.read_wrdata(folder() / f"startup_{name}.txt", ["out", "en", "gate"])
    start = enable_time(t, values["en"], vddl)
    if t[-1] - start < LIMIT:
        raise measure.MeasureError(f"{name}: the record runs {(t[-1] - start) * 1e9:.1f} ns after enable, "
                                   f"shorter than the limit of {LIMIT * 1e9:.0f} ns")
    try:
        f0 = measure.frequency(*measure.window(t, values["out"], t[-1] - 20e-9, t[-1]))
        found = measure.settle_time(t, values["out"], f0, start)
        print(f"{name}: carrier {f0 / 1e9:.4f} GHz, 90 % at {found * 1e9:.1f} ns", file=sys.stderr)
    except measure.MeasureError as error:
        print(f"{name} has not settled by the end of the record: {error}", file=sys.stderr)
        found = t[-1] - start
    return found, t, values


def startup():
    vddl = corner_value("VDDL")
    temperature = corner_value("TEMP") + 273.15
    settled = {}
    growth = {}
    failed = []
    for name in ("high", "low"):
        settled[name], t, values = settle(name, vddl)
        try:
            growth[name] = noise_start(name, t, values["gate"], temperature)
        except NoGrowth as error:
            failed.append(str(error))
            continue
        print(f"{name} range: " + ", ".join(f"{key} {value:.4g}" for key, value in growth[name].items()), file=sys.stderr)

    if failed:
        print("no start from the noise level: " + "; ".join(failed), file=sys.stderr)
    figures = startup_figures(settled, growth)

    # High range codes with most of the fine bank on
    figures["t90_fine_ns"] = max(settle(name, vddl)[0] for name in FINE_RECORDS) * 1e9
    return figures


if __name__ == "__main__":
    try:
        figures = {"startup": startup}[sys.argv[1]]()
    except (measure.MeasureError, BenchError, OSError, KeyError, IndexError) as error:
        print(f"post failed: {error!r}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
