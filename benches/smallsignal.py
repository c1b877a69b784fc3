"""Small-signal bench: start-up growth, HD2 notch, tank hold, code overlap and T1's second resonance."""

import json
import sys

import numpy as np

from benches.runner import BenchError, Job, admittance_job, main, resonance, rest_settings, simulate
from intank import measure

NEAR_BAND = (2.38e9, 2.51e9)
BAND = (2.40e9, 2.44e9, 2.4835e9)
TARGET = 2.44e9
RANGES = {"high": 1, "low": 0}
WIDE = (1.8e9, 10e9)
RIPPLE = 2e6


def transfer_job(name="transfer", coarse=8, enable_at_start=1):
    settings = rest_settings(1, coarse, 16)
    settings.update(enable_at_start=enable_at_start)
    return Job(name, settings, {"magnitude": "mag(v(out))"},
               ["op", "ac lin 1081 2.3g 5.0g"], extra=["Idrain 0 xip.drain dc 0 ac 1"])


def source_job(coarse, fine):
    """Admittance into the source node from below the carrier to past its fourth harmonic.

    The gate tank's capacitance hides T1's second mode from the gate, while at the source it shows
    as a second parallel resonance above the carrier's.
    """
    job = admittance_job(f"source_c{coarse}_f{fine}", 1, coarse, fine)
    job.analysis = ["op", f"ac lin 4101 {WIDE[0]:g} {WIDE[1]:g}", "let y = 1/v(xip.source)"]
    job.extra = ["Itest 0 xip.source dc 0 ac 1"]
    return job


def supply_job():
    """gb's ripple against the vdd pin's, at rest in the high range near the band."""
    return Job("supply", rest_settings(1, 8, 16), {"magnitude": "mag(ratio)"},
               ["op", "alter @vripple[acmag]=1", f"ac lin 3 {RIPPLE / 2:g} {RIPPLE * 3 / 2:g}", "let ratio = v(xip.gb)/v(vddp)"])


SPANS = [(name, coarse, fine) for name in RANGES for coarse in range(16) for fine in (0, 31)]


def span_jobs():
    """Gate admittance of every coarse code at both fine ends, in both ranges."""
    return [admittance_job(f"span_{name}_c{coarse}_f{fine}", RANGES[name], coarse, fine) for name, coarse, fine in SPANS]


def least_overlap(carriers, name):
    """Least overlap of neighbouring coarse codes whose spans reach into the band, in Hz."""
    ranges = {coarse: (carriers[(name, coarse, 31)], carriers[(name, coarse, 0)]) for coarse in range(16)}
    gaps = {pair: gap for pair, gap in measure.overlaps(ranges).items()
            if ranges[pair[1]][1] >= BAND[0] and ranges[pair[0]][0] <= BAND[-1]}
    if not gaps:
        raise BenchError(f"{name} range has no neighbouring coarse codes inside the band")
    return min(gaps.values()), gaps


def bank_overlap(carriers):
    """Least overlap in MHz of both ranges, and each range's gaps by pair of codes for the record."""
    overlap = {name: least_overlap(carriers, name) for name in RANGES}
    gaps = {name: {f"{upper} {lower}": gap / 1e6 for (upper, lower), gap in pairs.items()}
            for name, (_, pairs) in overlap.items()}
    return min(least for least, _ in overlap.values()) / 1e6, gaps


def code_for(carriers, target):
    """High range code whose small-signal carrier is nearest the target, fine code by linear interpolation."""
    def error(coarse):
        top, bottom = carriers[("high", coarse, 0)], carriers[("high", coarse, 31)]
        return max(bottom - target, target - top, 0)

    coarse = min(range(16), key=lambda code: (error(code), abs(carriers[("high", code, 0)] + carriers[("high", code, 31)] - 2 * target)))
    top, bottom = carriers[("high", coarse, 0)], carriers[("high", coarse, 31)]
    return coarse, int(np.clip(round((top - target) / (top - bottom) * 31), 0, 31))


def second_resonance(f, values, f0):
    """First rising zero of the source susceptance above 1.5 f0."""
    found = [frequency for frequency in measure.crossings(f, values["imag"]) if frequency > 1.5 * f0]
    if not found:
        raise BenchError(f"source susceptance has no second resonance from {1.5 * f0 / 1e9:.2f} to {f[-1] / 1e9:.1f} GHz")
    return found[0]


def bench(where):
    # Rest, held and span runs
    codes = [(name, coarse) for name in RANGES for coarse in (0, 2, 4, 6, 8, 10, 12, 15)]
    jobs = [admittance_job(f"gain_{name}_c{coarse}", RANGES[name], coarse, 16) for name, coarse in codes]
    held = [(name, coarse) for name in RANGES for coarse in (0, 8, 15)]
    for name, coarse in held:
        job = admittance_job(f"held_{name}_c{coarse}", RANGES[name], coarse, 16)
        job.params.update(enable_at_start=0, enable_time=1)
        jobs.append(job)
    jobs.append(transfer_job())
    results = simulate(jobs + span_jobs(), where)
    spans = {code: resonance(f, values) for code, (f, values) in zip(SPANS, results[len(jobs):])}
    carriers = {code: found[0] for code, found in spans.items()}
    results = results[:len(jobs)]
    hold = {f"{name} {coarse}": float(values["real"].min()) * 1e3
            for (name, coarse), (_, values) in zip(held, results[len(codes):-1])}

    # Worst growth near the band, at mid fine and at both fine ends
    growth = {}
    found = [((name, coarse, 16), resonance(f, values)) for (name, coarse), (f, values) in zip(codes, results)]
    for (name, coarse, fine), (frequency, conductance, tau) in found + list(spans.items()):
        growth[f"{name} {coarse}/{fine}"] = {"f_ghz": frequency / 1e9, "g_ms": conductance * 1e3, "tau_ns": tau * 1e9}
    near = [entry["tau_ns"] for entry in growth.values() if NEAR_BAND[0] <= entry["f_ghz"] * 1e9 <= NEAR_BAND[1]]
    if not near:
        raise BenchError("no coarse code has its small-signal carrier near the band")

    # Notch over the band
    f, values = results[-1]
    magnitude = values["magnitude"]
    notch = [measure.notch_ratio(f, magnitude, carrier) for carrier in BAND]

    # The notch is judged again at the band edges with the loop held, to keep the loop's own
    # resonance out of the ratio
    middle = {coarse: (carriers[("high", coarse, 0)] + carriers[("high", coarse, 31)]) / 2 for coarse in range(16)}
    edges = {edge: min(middle, key=lambda coarse: abs(middle[coarse] - edge)) for edge in (BAND[0], BAND[-1])}
    chosen = sorted(set(edges.values()))
    code = code_for(carriers, TARGET)
    jobs = [transfer_job(f"transfer_held_c{coarse}", coarse, enable_at_start=0) for coarse in chosen]
    jobs += [admittance_job(f"gate_c{code[0]}_f{code[1]}", 1, *code), source_job(*code), supply_job()]
    *held, gate, (f_wide, wide), (f_supply, supply) = simulate(jobs, where)
    held = dict(zip(chosen, held))
    notch_edges = {f"{edge / 1e9:.4f} GHz at coarse {coarse}": measure.notch_ratio(held[coarse][0], held[coarse][1]["magnitude"], edge)
                   for edge, coarse in edges.items()}

    # gb's supply rejection
    rejection = 20 * np.log10(float(np.interp(RIPPLE, f_supply, supply["magnitude"])))

    # T1's second resonance
    f0 = resonance(*gate)[0]
    second = second_resonance(f_wide, wide, f0)

    least, gaps = bank_overlap(carriers)
    record = {"growth": growth, "notch_db": notch, "hold_ms": hold, "notch_held_db": notch_edges,
              "second_resonance": {"code": list(code), "f0_ghz": f0 / 1e9, "f_ghz": second / 1e9},
              "gb_rejection_db": rejection, "overlap_mhz": gaps,
              "carriers_ghz": {f"{name} {coarse} {fine}": value / 1e9 for (name, coarse, fine), value in carriers.items()}}
    (where.folder / "smallsignal.json").write_text(json.dumps(record, indent=1))
    print(f"2.44 GHz code {code[0]}/{code[1]}: carrier {f0 / 1e9:.4f} GHz, second resonance {second / 1e9:.3f} GHz; "
          f"held notch {notch_edges}", file=sys.stderr)
    return {"growth_tau_ns": max(near), "notch_db": max(notch), "hold_ms": min(hold.values()),
            "notch_held_db": max(notch_edges.values()),
            "overlap_mhz": least,
            "t1_second_ghz": second / 1e9, "t1_second_ratio": second / (3 * f0), "gb_rejection_db": rejection}


if __name__ == "__main__":
    main(bench)
