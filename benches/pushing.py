"""Pushing bench: high range at 2.44 GHz, vdd stepped by +10 mV and by -10 mV against a run without a step."""

import json

from benches import model_blocks
from benches.carrier import GOALS, search
from benches.runner import bond_wire, bond_wire_ohm, carrier, carrier_job, main, simulate
from intank import measure

STEP = 0.01
EDGE = 30e-9
BEFORE = 12e-9
WINDOW = 50e-9

# The step rings in the bond wire against the decoupling, and the ring decays with 2L/R
RINGS = 5


def record(where, code):
    """Carrier figures of the three runs at one high-range code, their pushing and the model's spur."""
    skip = RINGS * 2 * bond_wire() / bond_wire_ohm()
    start, stop = EDGE + skip, EDGE + skip + WINDOW

    # The gate bias is still settling, so each step is held against a run without one at equal times
    steps = {"nominal": 0.0, "up": STEP, "down": -STEP}
    jobs = [carrier_job(f"pushing_{name}", 1, *code, stop=stop, kicked=True, supply_step=f"{step:g}",
                        step_up_time=f"{EDGE:g}", step_down_time=1)
            for name, step in steps.items()]
    results = dict(zip(steps, simulate(jobs, where)))
    found = {name: carrier(t, values, start, stop) for name, (t, values) in results.items()}
    before = {name: carrier(t, values, EDGE - BEFORE, EDGE)["f_ghz"] for name, (t, values) in results.items()}

    delta = {name: (found[name]["f_ghz"] - found["nominal"]["f_ghz"]) * 1e9 for name in ("up", "down")}
    slope = measure.step_pushing(delta["up"], delta["down"], STEP)
    found.update({"code": list(code), "window_ns": [start * 1e9, stop * 1e9], "bond_wire_h": bond_wire(),
                  "before_step_ghz": before, "shift_hz": delta, "signed_mhz_per_v": slope / 1e6})

    # Model's spur
    found["spur"] = model_blocks.supply_spur(found, STEP)
    return found


def bench(where):
    codes = search(where, {"high": GOALS["high"]})
    found = record(where, codes["high"])
    (where.folder / "pushing.json").write_text(json.dumps(found, indent=1))

    # The row takes the size, and pushing.json keeps the sign
    return {"pushing_mhz_per_v": abs(found["signed_mhz_per_v"]), "spur_dbc": found["spur"]["spur_dbc"]}


if __name__ == "__main__":
    main(bench)
