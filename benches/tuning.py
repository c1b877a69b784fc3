"""Tuning bench: band ends, overlap of neighbouring coarse codes and the model check, in both ranges."""

import json
import sys

import numpy as np

from benches import model_blocks
from benches.runner import BenchError, admittance_job, main, resonance, segments, simulate, stepped_job
from intank import measure
from intank.model import ModelError

BAND = (2.40e9, 2.4835e9)
RANGES = {"high": 1, "low": 0}

# Each code is held for one segment of a kicked run and read over the segment's last READ, which
# starts 9 ns after its code step. By then the carrier lies within 0.3 MHz of a fresh run's. The
# first code has LEAD more for the kick to settle, and no run crosses from coarse 7 to 8, where
# every coarse bit switches and the amplitude takes longer.
SEGMENT = 14e-9
READ = 5e-9
LEAD = 10e-9
STEADY = 0.05

# The fine ends of a code lie within 1% of the span that its fine-16 carrier predicts
MARGIN = 0.01
ROUNDS = 5


def small_signal(where):
    """Resonance and conductance of the gate admittance at rest, at both fine ends of every code."""
    codes = [(high_range, coarse, fine) for high_range in RANGES.values() for coarse in range(16)
             for fine in (0, 31)]
    jobs = [admittance_job(f"ac_r{high_range}_c{coarse}_f{fine}", high_range, coarse, fine)
            for high_range, coarse, fine in codes]
    return {code: resonance(f, values)[:2] for code, (f, values) in zip(codes, simulate(jobs, where))}


def steady_carrier(t, values):
    """Carrier over the end of one segment, or None where the gate amplitude is not steady there."""
    stop = t[-1]
    try:
        time, out = measure.window(t, values["out"], stop - READ, stop)
        frequency = measure.frequency(time, out)
        gate = measure.window(t, values["gate"], stop - 2 * READ, stop)
        amplitude = measure.envelope(*gate, frequency)[1]
    except measure.MeasureError:
        return None
    early, late = np.mean(amplitude[:amplitude.size // 2]), np.mean(amplitude[amplitude.size // 2:])
    if not late > 0 or abs(late / early - 1) > STEADY:
        return None
    return frequency


def run_stepped(where, runs):
    """Carriers and segment waveforms of stepped runs, from {(name, label): [(coarse, fine), ...]}."""
    jobs = [stepped_job(f"tune_{name}_{label}", RANGES[name], codes, SEGMENT, LEAD)
            for (name, label), codes in runs.items()]
    measured, waves = {}, {}
    for ((name, _), codes), (t, values) in zip(runs.items(), simulate(jobs, where)):
        for code, (time, parts) in zip(codes, segments(t, values, len(codes), SEGMENT, LEAD)):
            measured[(name, *code)] = steady_carrier(time, parts)
            waves[(name, *code)] = (time, {key: parts[key] for key in ("out", "gate")})
    return measured, waves


def predicted_span(estimate, carrier_16, high_range, coarse):
    """Fine ends of a code from its fine-16 carrier, scaled by the admittance's fine span."""
    low, high = estimate[(high_range, coarse, 31)][0], estimate[(high_range, coarse, 0)][0]
    scale = carrier_16 / ((low + high) / 2)
    return low * scale, high * scale


def band_codes(estimate, measured, name):
    """Coarse codes whose predicted span, widened by MARGIN, reaches into the band."""
    codes = []
    for coarse in range(16):
        carrier_16 = measured.get((name, coarse, 16))
        if carrier_16 is None:
            continue
        low, high = predicted_span(estimate, carrier_16, RANGES[name], coarse)
        if low * (1 - MARGIN) <= BAND[1] and high * (1 + MARGIN) >= BAND[0]:
            codes.append(coarse)
    if not codes:
        raise BenchError(f"no coarse code of the {name} range reaches the band at fine 16")
    return codes


def missing_ends(measured, name, codes):
    """Fine ends still to run: both ends of each code, and one end of each code beyond the band's ends.

    The band is closed when the code above the top code lies wholly above it at fine 31 and the
    code below the bottom code wholly below it at fine 0, or when a code is the first or last.
    """
    wanted = {(coarse, fine) for coarse in codes for fine in (0, 31)}
    top, bottom = min(codes), max(codes)
    while top > 0 and not (measured.get((name, top - 1, 31)) or 0) > BAND[1]:
        if (name, top - 1, 31) not in measured:
            wanted.add((top - 1, 31))
            break
        top -= 1
        wanted |= {(top, 0), (top, 31)}
    while bottom < 15 and not (measured.get((name, bottom + 1, 0)) or np.inf) < BAND[0]:
        if (name, bottom + 1, 0) not in measured:
            wanted.add((bottom + 1, 0))
            break
        bottom += 1
        wanted |= {(bottom, 0), (bottom, 31)}
    wanted |= {(0, 0), (15, 31)}
    return sorted(code for code in wanted if (name, *code) not in measured)


def oscillates(estimate, measured, name, coarse, fine):
    """A code oscillates where the admittance at rest starts it and its kicked run holds a steady carrier."""
    return estimate[(RANGES[name], coarse, fine)][1] < 0 and measured.get((name, coarse, fine)) is not None


def end_carrier(estimate, measured, name, fine):
    """Carrier and coarse code of the first code that oscillates at one fine end, walking in from the
    band's end that the fine code reaches, or the code to run next."""
    walk = range(15, -1, -1) if fine == 31 else range(16)
    for coarse in walk:
        if (name, coarse, fine) not in measured:
            return None, coarse
        if oscillates(estimate, measured, name, coarse, fine):
            return measured[(name, coarse, fine)], coarse
    raise BenchError(f"{name} range does not oscillate at fine {fine} on any coarse code")


def lowest_carrier(estimate, measured, name):
    """Carrier and coarse code of the highest coarse code at full fine that oscillates, or the code to run next."""
    return end_carrier(estimate, measured, name, 31)


def highest_carrier(estimate, measured, name):
    """Carrier and coarse code of the lowest coarse code at zero fine that oscillates, or the code to run next."""
    return end_carrier(estimate, measured, name, 0)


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


def stepped_runs(name, wanted, label=""):
    """Runs for the wanted (coarse, fine) codes of one range: one for each fine code and half of
    the coarse codes, in coarse order."""
    runs = {}
    for coarse, fine in sorted(wanted, key=lambda code: (code[1], code[0])):
        runs.setdefault((name, f"{label}f{fine}_c{coarse // 8 * 8}"), []).append((coarse, fine))
    return runs


def bench(where):
    estimate = small_signal(where)

    # Every coarse code at fine 16, which places the band and feeds the model check
    runs = {}
    for name in RANGES:
        runs.update(stepped_runs(name, [(coarse, 16) for coarse in range(16)]))
    measured, waves = run_stepped(where, runs)

    # Fine ends of the band's codes, until the band is closed on both sides. A band code whose
    # segment did not hold a steady carrier runs once more alone, because in a stepped run it
    # may only have followed a code that died.
    codes = {name: band_codes(estimate, measured, name) for name in RANGES}
    alone = set()
    for round_number in range(ROUNDS + 1):
        again = [code for code, value in measured.items() if value is None and code[2] != 16 and code not in alone]
        for code in again:
            del measured[code]
        alone.update(again)
        runs = {(name, f"r{round_number}_alone_c{coarse}_f{fine}"): [(coarse, fine)] for name, coarse, fine in again}
        for name in RANGES:
            wanted = [code for code in missing_ends(measured, name, codes[name]) if (name, *code) not in again]
            placed = {**measured, **{(name, *code): 0 for code in wanted}, **{code: 0 for code in again}}
            for fine in (31, 0):
                carrier, coarse = end_carrier(estimate, placed, name, fine)
                if carrier is None:
                    wanted.append((coarse, fine))
            runs.update(stepped_runs(name, wanted, f"r{round_number}_"))
        if not runs:
            break
        if round_number == ROUNDS:
            raise BenchError(f"the band's codes are still open after {ROUNDS} rounds of runs")
        found, segment_waves = run_stepped(where, runs)
        measured.update(found)
        waves.update(segment_waves)

    # Codes beyond the highest and the lowest carrier may fail to start, but every code between
    # them must oscillate
    highest, lowest, first, last = {}, {}, {}, {}
    for name in RANGES:
        highest[name], first[name] = highest_carrier(estimate, measured, name)
        lowest[name], last[name] = lowest_carrier(estimate, measured, name)
        if first[name] > 0:
            print(f"{name} range: coarse codes below {first[name]} do not oscillate at zero fine", file=sys.stderr)
        if last[name] < 15:
            print(f"{name} range: coarse codes above {last[name]} do not oscillate at full fine", file=sys.stderr)
    between = [code for code in measured if code[2] != 16 and first[code[0]] <= code[1] <= last[code[0]]]
    failed = [code for code in between if measured[code] is None]
    if failed:
        raise BenchError(f"no steady carrier in the segments of {failed}")
    unstarted = [code for code in between if not oscillates(estimate, measured, *code)]
    if unstarted:
        raise BenchError(f"the gate admittance at rest does not start {unstarted}")
    unsteady = [code for code, value in measured.items() if value is None and code[2] == 16]
    if unsteady:
        print(f"no steady carrier at fine 16, held to the model at their own amplitude: {unsteady}", file=sys.stderr)
    overlap = {name: least_overlap(measured, name) for name in RANGES}

    record = {"measured": {f"{name} {coarse} {fine}": value for (name, coarse, fine), value in measured.items()},
              "small_signal": {f"{high_range} {coarse} {fine}": value[0]
                               for (high_range, coarse, fine), value in estimate.items()},
              "conductance_s": {f"{high_range} {coarse} {fine}": value[1]
                                for (high_range, coarse, fine), value in estimate.items()},
              "segment_ns": SEGMENT * 1e9, "read_ns": READ * 1e9}
    (where.folder / "tuning.json").write_text(json.dumps(record, indent=1))
    for name in RANGES:
        print(f"{name} range: {lowest[name] / 1e9:.4f} to {highest[name] / 1e9:.4f} GHz, "
              f"least overlap {overlap[name] / 1e6:.1f} MHz", file=sys.stderr)

    low, high = band_ends(lowest, highest)
    figures = {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9, "overlap_mhz": min(overlap.values()) / 1e6}

    # A model that finds no steady state leaves its own figures unprinted, so signoff reports
    # them as not measured, while the band's figures still stand
    try:
        unsteady = {code for code, value in measured.items() if value is None}
        figures.update(model_blocks.check(where, waves, READ, BAND, unsteady=unsteady))
    except BenchError as error:
        if not isinstance(error.__cause__, ModelError):
            raise
        print(f"model check failed, its figures are not printed: {error}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    main(bench)
