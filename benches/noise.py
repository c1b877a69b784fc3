"""Noise bench: an estimate of phase noise at 1 MHz from .noise, the gate tank's Q and the FM through gb."""

import json
import sys

import numpy as np

from benches import model_blocks
from benches.carrier import TARGET
from benches.runner import BenchError, Job, carrier_job, main, rest_settings, run_deck, simulate
from intank import measure, model

OFFSET = 1e6
SPAN = 4e6
POINTS = 9
RANGE = "high"

# A DC current into gb shifts it by about 1.3 mV. The carrier is compared with a run without it at
# equal times, because gb is still settling from start-up.
GB_CURRENT = 100e-9
GB_STOP = 100e-9
GB_WINDOW = 30e-9
GB_SHIFT_V = (0.3e-3, 10e-3)

# What the estimate leaves out
LEFT_OUT = ("M1's 1/f noise upconverted into the carrier", "M1's cyclostationary noise at large signal",
            "the gate bias's noise under the swing, which enters only as gb's noise at the rest point")

# Resistors of the noise check
RESISTORS = {
    "rppd": "xr a 0 0 rppd w=1u l=25u m=1 b=0",
    "rhigh": "xr a 0 0 rhigh w=0.5u l=60u m=1 b=0",
    "ideal": "Rr a 0 10k",
}


def thermal_noise(where):
    """onoise times inoise of each resistor, which is 4 k T for any resistor that makes its thermal noise."""
    products = {}
    for name, line in RESISTORS.items():
        text = "\n".join([f"* intank noise of {name}", f".include {where.header}", line,
                          "Iin 0 a dc 0 ac 1", ".control", "op", "noise v(a) Iin lin 3 1meg 3meg", "setplot noise1",
                          f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum", ".endc", ".end"]) + "\n"
        _, values = run_deck(where.folder / "model", f"noise_{name}", text, ["onoise", "inoise"])
        products[name] = float(np.mean(values["onoise"] * values["inoise"]))
    temperature = products["ideal"] / (4 * model.BOLTZMANN)
    ratios = {name: products[name] / products["ideal"] for name in ("rppd", "rhigh")}
    silent = [name for name, ratio in ratios.items() if not 0.7 < ratio < 1.3]
    if silent:
        raise BenchError(f"{', '.join(silent)} do not make their thermal noise in .noise: "
                         f"{', '.join(f'{name} {ratio:.2f}' for name, ratio in ratios.items())} of 4kT")
    return temperature, ratios


def code_near(built, target):
    """High range code whose model carrier is nearest the target."""
    mid = {coarse: built.carrier(RANGE, coarse, 16).frequency_hz for coarse in range(16)}
    coarse = min(mid, key=lambda key: abs(mid[key] - target))
    top, bottom = built.carrier(RANGE, coarse, 0).frequency_hz, built.carrier(RANGE, coarse, 31).frequency_hz
    fine = int(np.clip(round((top - target) / (top - bottom) * 31), 0, 31))
    return coarse, fine


def jobs(code, frequency):
    """.noise at the gate around the carrier and at gb around the offset, and the two runs for the sensitivity."""
    high_range = model_blocks.RANGES[RANGE]
    gate = Job(f"noise_{RANGE}", rest_settings(high_range, *code),
               {"inoise": "inoise_spectrum", "onoise": "onoise_spectrum"},
               ["op", f"noise v(xip.gate) Itest lin {POINTS} {frequency - SPAN / 2:g} {frequency + SPAN / 2:g}",
                "setplot noise1"],
               extra=["Itest 0 xip.gate dc 0 ac 1"])
    gb = Job(f"noise_{RANGE}_gb", rest_settings(high_range, *code), {"onoise": "onoise_spectrum"},
             ["op", f"noise v(xip.gb) Igb lin 5 {OFFSET / 2:g} {2 * OFFSET:g}", "setplot noise1"],
             extra=["Igb 0 xip.gb dc 0 ac 1"])
    nominal = carrier_job(f"gb_{RANGE}_nominal", high_range, *code, stop=GB_STOP)
    shifted = carrier_job(f"gb_{RANGE}_shifted", high_range, *code, stop=GB_STOP)
    shifted.extra = [f"Ishift 0 xip.gb dc {GB_CURRENT:g}"]
    return [gate, gb, nominal, shifted]


def gb_sensitivity(nominal, shifted):
    """Carrier change over gb change, Hz/V, between the runs with and without the current into gb."""
    start = GB_STOP - GB_WINDOW
    found = {}
    for name, (t, values) in (("nominal", nominal), ("shifted", shifted)):
        found[name] = (measure.frequency(*measure.window(t, values["out"], start, GB_STOP)),
                       measure.average(*measure.window(t, values["gb"], start, GB_STOP)))
    shift = found["shifted"][1] - found["nominal"][1]
    if not GB_SHIFT_V[0] <= abs(shift) <= GB_SHIFT_V[1]:
        raise BenchError(f"{GB_CURRENT * 1e9:g} nA into gb moved it by {shift * 1e3:.3f} mV, outside "
                         f"{GB_SHIFT_V[0] * 1e3:g} to {GB_SHIFT_V[1] * 1e3:g} mV")
    return (found["shifted"][0] - found["nominal"][0]) / shift, shift


def bench(where):
    try:
        return estimate(where)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from error


def estimate(where):
    temperature, ratios = thermal_noise(where)
    built = model.load(model_blocks.parameters(where))
    code = code_near(built, TARGET)
    result = built.carrier(RANGE, *code)
    frequency = result.frequency_hz
    (_, gate), (gb_f, gb), nominal, shifted = simulate(jobs(code, frequency), where)

    # Tank noise at the gate
    density = float(np.mean(gate["inoise"] ** 2))
    conductance, capacitance, quality = built.gate_tank(RANGE, *code, frequency, result.amplitude_v)
    leeson = model.phase_noise(density, result.amplitude_v, conductance, quality, frequency, OFFSET, temperature)
    if leeson["noise_factor"] < 1:
        raise BenchError(f"noise factor {leeson['noise_factor']:.2f} is below 1, so a lossy part is silent")

    # FM from gb's noise
    sensitivity, shift = gb_sensitivity(nominal, shifted)
    gb_density = float(np.interp(OFFSET, gb_f, gb["onoise"] ** 2))
    gb_fm = model.fm_noise(gb_density, sensitivity, OFFSET)
    total = model.noise_sum([leeson["dbc_hz"], gb_fm])

    record = {"kind": "estimate from .noise at the rest point, the gate tank's Q and the FM through gb",
              "left_out": list(LEFT_OUT), "code": list(code), "f_ghz": frequency / 1e9,
              "gate_amplitude_v": result.amplitude_v, "noise_current_a2_hz": density, "conductance_s": conductance,
              "capacitance_f": capacitance, "temperature_k": temperature, "resistor_noise_of_4kt": ratios, **leeson,
              "leeson_dbc_hz": leeson["dbc_hz"], "gb_noise_v2_hz": gb_density, "gb_shift_v": shift,
              "gb_sensitivity_hz_per_v": sensitivity, "gb_fm_dbc_hz": gb_fm, "dbc_hz": total}
    (where.folder / "noise.json").write_text(json.dumps(record, indent=1))
    print(f"phase noise estimate at code {code[0]}/{code[1]}, {frequency / 1e9:.4f} GHz: Q {quality:.1f}, "
          f"F {leeson['noise_factor']:.2f}, tank power {leeson['tank_power_w'] * 1e3:.2f} mW, "
          f"tank {leeson['dbc_hz']:.1f} dBc/Hz; gb {np.sqrt(gb_density) * 1e9:.2f} nV/rtHz at 1 MHz, "
          f"{sensitivity / 1e6:+.1f} MHz/V ({shift * 1e3:+.3f} mV), FM {gb_fm:.1f} dBc/Hz; "
          f"left out: {'; '.join(LEFT_OUT)}", file=sys.stderr)
    return {"pn_1mhz_dbc_hz": total, "pn_tank_dbc_hz": leeson["dbc_hz"], "pn_gb_fm_dbc_hz": gb_fm,
            "gb_sensitivity_mhz_per_v": sensitivity / 1e6}


if __name__ == "__main__":
    main(bench)
