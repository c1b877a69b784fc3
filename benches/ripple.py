"""Ripple bench: high range at 2.44 GHz with 2 mVpp at 2 MHz on vdd, its sidebands beside the model's spur."""

import json
import sys

import numpy as np

from benches import pushing
from benches.carrier import GOALS, search
from benches.runner import Job, carrier_job, main, simulate
from intank import measure

RIPPLE_VPP = 2e-3
OFFSET = 2e6

# Two whole ripple periods after start-up, with a little to spare
START = 0.19e-6
STOP = 1.2e-6
VECTORS = {"out": "v(out)", "gb": "v(xip.gb)", "vdd": "v(vddp)"}


def ripple_jobs(code):
    """The run with the ripple and a reference run without it, which differ in nothing else."""
    jobs = []
    for name, extra in (("ripple", [f".param ripple={RIPPLE_VPP:g} ripple_frequency={OFFSET:g}"]), ("reference", [])):
        job = carrier_job(f"ripple_{name}", 1, *code, stop=STOP)
        jobs.append(Job(job.name, job.params, dict(VECTORS), job.analysis, extra=extra))
    return jobs


def bench(where):
    code = search(where, {"high": GOALS["high"]})["high"]
    steps = pushing.record(where, code)
    (t, run), (t_reference, reference) = simulate(ripple_jobs(code), where)

    time, out = measure.window(t, run["out"], START, STOP)
    time_reference, out_reference = measure.window(t_reference, reference["out"], START, STOP)
    f0 = measure.frequency(time_reference, out_reference)
    plain = measure.sidebands(time, out, f0, OFFSET)
    drift = measure.sidebands(time_reference, out_reference, f0, OFFSET)
    net = measure.sidebands_against(time, out, time_reference, out_reference, f0, OFFSET)

    # Ripple at the vdd pin
    supply = measure.window(t, run["vdd"], START, STOP)[1] - np.interp(time, t_reference, reference["vdd"])
    supply_vpp = 2 * measure.tone(time, supply, OFFSET)
    model = steps["spur"]
    record = {"code": list(code), "f_ghz": f0 / 1e9, "window_ns": [START * 1e9, STOP * 1e9],
              "ripple_vpp": RIPPLE_VPP, "offset_hz": OFFSET, "vdd_pin_mvpp": supply_vpp * 1e3,
              "plain_dbc": list(plain), "reference_dbc": list(drift), "net_dbc": list(net), "model": model,
              "pushing_mhz_per_v": steps["signed_mhz_per_v"]}
    (where.folder / "ripple.json").write_text(json.dumps(record, indent=1))
    print(f"code {code[0]}/{code[1]}, {f0 / 1e9:.4f} GHz, {record['vdd_pin_mvpp']:.2f} mVpp at the vdd pin; "
          f"run without ripple alone shows {drift[0]:.1f} and {drift[1]:.1f} dBc", file=sys.stderr)
    return {
        "f_ghz": f0 / 1e9,
        "lower_dbc": net[0],
        "upper_dbc": net[1],
        "plain_lower_dbc": plain[0],
        "plain_upper_dbc": plain[1],
        "model_lower_dbc": model["lower_dbc"],
        "model_upper_dbc": model["upper_dbc"],
        "pushing_mhz_per_v": steps["signed_mhz_per_v"],
    }


if __name__ == "__main__":
    main(bench)
