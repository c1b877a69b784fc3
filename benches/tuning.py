"""Tuning bench: band ends, overlap of neighbouring coarse codes and the model check, in both ranges."""

import json
import sys

from benches import model_blocks
from benches.runner import BenchError, admittance_job, carrier, carrier_job, main, resonance, simulate
from intank.measure import MeasureError
from intank.model import ModelError

BAND = (2.40e9, 2.4835e9)
STOP = 60e-9
RANGES = {"high": 1, "low": 0}


def small_signal(where):
    codes = [(high_range, coarse, fine) for high_range in RANGES.values() for coarse in range(16)
             for fine in (0, 31)]
    jobs = [admittance_job(f"ac_r{high_range}_c{coarse}_f{fine}", high_range, coarse, fine)
            for high_range, coarse, fine in codes]
    return {code: resonance(f, values)[0] for code, (f, values) in zip(codes, simulate(jobs, where))}


def band_codes(estimate, high_range):
    """Coarse codes whose small-signal fine span, widened by 1%, reaches into the band."""
    codes = [coarse for coarse in range(16)
             if estimate[(high_range, coarse, 31)] * 0.99 <= BAND[1]
             and estimate[(high_range, coarse, 0)] * 1.01 >= BAND[0]]
    if not codes:
        raise BenchError(f"no coarse code of range {high_range} reaches the band")
    return list(range(max(codes[0] - 1, 0), min(codes[-1] + 1, 15) + 1))


def carrier_frequency(t, values):
    """Carrier of a run, or None where the run has no carrier to measure."""
    try:
        return carrier(t, values, STOP - 25e-9, STOP)["f_ghz"] * 1e9
    except MeasureError:
        return None


def kept(t, values):
    """The part of a run that the model check reads again."""
    return t, {name: values[name] for name in ("out", "gate")}


def lowest_carrier(where, measured, name, waves):
    """Carrier and coarse code of the highest coarse code at full fine that oscillates."""
    for coarse in range(15, -1, -1):
        if (name, coarse, 31) not in measured:
            job = carrier_job(f"tune_{name}_c{coarse}_f31", RANGES[name], coarse, 31, stop=STOP)
            result = simulate([job], where)[0]
            measured[(name, coarse, 31)] = carrier_frequency(*result)
            waves[(name, coarse, 31)] = kept(*result)
        if measured[(name, coarse, 31)] is not None:
            return measured[(name, coarse, 31)], coarse
    raise BenchError(f"{name} range does not oscillate at full fine on any coarse code")


def lowest_code(measured, name):
    return max(coarse for run_name, coarse, fine in measured
               if run_name == name and fine == 31 and measured[(run_name, coarse, fine)] is not None)


def least_overlap(measured, name):
    """Least overlap in Hz of neighbouring coarse codes of one range whose spans reach into the band."""
    codes = [coarse for coarse in range(16)
             if measured.get((name, coarse, 0)) is not None and measured.get((name, coarse, 31)) is not None]
    gaps = []
    for upper, lower in zip(codes, codes[1:]):
        if lower != upper + 1:
            continue
        span_upper = (measured[(name, upper, 31)], measured[(name, upper, 0)])
        span_lower = (measured[(name, lower, 31)], measured[(name, lower, 0)])
        if span_lower[1] < BAND[0] or span_upper[0] > BAND[1]:
            continue
        gaps.append(span_lower[1] - span_upper[0])
    if not gaps:
        raise BenchError(f"{name} range has no neighbouring coarse codes inside the band")
    return min(gaps)


def band_ends(lowest, highest):
    """Ends of the band that every range covers: the higher of the lowest carriers, the lower of the highest."""
    return max(lowest.values()), min(highest.values())


def bench(where):
    estimate = small_signal(where)

    # Both fine ends of the codes that reach the band, which the model check reads again
    runs = []
    for name, high_range in RANGES.items():
        codes = band_codes(estimate, high_range)
        runs += [(name, 0, 0), (name, 15, 31)]
        runs += [(name, coarse, fine) for coarse in codes for fine in (0, 31) if (coarse, fine) not in ((0, 0), (15, 31))]
    jobs = [carrier_job(f"tune_{name}_c{coarse}_f{fine}", RANGES[name], coarse, fine, stop=STOP)
            for name, coarse, fine in runs]
    results = simulate(jobs, where)
    measured = {run: carrier_frequency(*result) for run, result in zip(runs, results)}
    waves = {run: kept(*result) for run, result in zip(runs, results)}

    # Codes above the lowest carrier may fail to start, but every other run must oscillate
    lowest = {}
    for name in RANGES:
        lowest[name], last = lowest_carrier(where, measured, name, waves)
        if last < 15:
            print(f"{name} range: coarse codes above {last} do not oscillate at full fine", file=sys.stderr)
    failed = [run for run, value in measured.items()
              if value is None and not (run[2] == 31 and run[1] > lowest_code(measured, run[0]))]
    if failed:
        raise BenchError(f"no carrier in runs {failed}")
    highest = {name: measured[(name, 0, 0)] for name in RANGES}
    overlap = {name: least_overlap(measured, name) for name in RANGES}

    record = {"measured": {f"{name} {coarse} {fine}": value for (name, coarse, fine), value in measured.items()},
              "small_signal": {f"{high_range} {coarse} {fine}": value
                               for (high_range, coarse, fine), value in estimate.items()}}
    (where.folder / "tuning.json").write_text(json.dumps(record, indent=1))
    for name in RANGES:
        print(f"{name} range: {lowest[name] / 1e9:.4f} to {highest[name] / 1e9:.4f} GHz, "
              f"least overlap {overlap[name] / 1e6:.1f} MHz", file=sys.stderr)

    low, high = band_ends(lowest, highest)
    figures = {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9, "overlap_mhz": min(overlap.values()) / 1e6}

    # A model that finds no steady state leaves its own figures unprinted, so signoff reports
    # them as not measured, while the band's figures still stand
    try:
        figures.update(model_blocks.check(where, waves, STOP, BAND))
    except BenchError as error:
        if not isinstance(error.__cause__, ModelError):
            raise
        print(f"model check failed, its figures are not printed: {error}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    main(bench)
