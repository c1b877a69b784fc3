"""Waveform measurements for the intank benches."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


# Input checks

def _waveform(t, v, name="v"):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"time or {name} is not numeric: {error}") from error
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and {name} must be 1-D arrays of one length, got shapes {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{name} has {t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _whole_periods(span, frequency):
    return math.floor(span * frequency + 1e-9)


def _mean(t, v):
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def _resample(t, v, times, per_period, label):
    low = max(int(np.searchsorted(t, times[0])) - 2, 0)
    high = min(int(np.searchsorted(t, times[-1])) + 3, t.size)
    if high - low < per_period:
        raise MeasureError(f"{high - low} samples are too coarse for {label}, at least {per_period} are needed")
    return CubicSpline(t[low:high], v[low:high])(times)


def _amplitude(tau, u, frequency):
    return float(2.0 * abs(np.mean(u * np.exp(-2j * np.pi * frequency * tau))))


# Files and windows

def read_wrdata(path, names):
    """Time and a dict of vectors from an ngspice wrdata file with one (time, value) pair per name."""
    if isinstance(names, str):
        raise MeasureError("names must be a list of vector names, not one string")
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from error

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Shape
    rows = [line.split() for line in lines]
    width = len(rows[0])
    for number, fields in enumerate(rows, 1):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: ragged row, {len(fields)} columns where line 1 has {width}")
    if width != 2 * len(names):
        raise MeasureError(f"{path}: {width} columns, {2 * len(names)} expected for {len(names)} vectors {names}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds a single row")

    # Values
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in enumerate(rows, 1):
            for token in fields:
                try:
                    good = math.isfinite(float(token))
                except ValueError:
                    good = False
                if not good:
                    raise MeasureError(f"{path} line {number}: {token!r} is not a finite number")
        data = np.array([[float(token) for token in fields] for fields in rows])

    # Time columns
    t = data[:, 0]
    span = t[-1] - t[0]
    for column in range(2, width, 2):
        mismatch = np.flatnonzero(np.abs(data[:, column] - t) > 1e-12 * abs(span))
        if mismatch.size:
            raise MeasureError(f"{path} line {mismatch[0] + 1}: time column {column + 1} differs from column 1")

    stalled = np.flatnonzero(np.diff(t) <= 0)
    if stalled.size:
        raise MeasureError(f"{path} line {stalled[0] + 2}: time does not increase")

    return t.copy(), {name: data[:, 2 * k + 1].copy() for k, name in enumerate(names)}


def window(t, v, start, stop):
    """Samples of v inside [start, stop]. The waveform must cover the whole window."""
    t, v = _waveform(t, v)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not stop > start:
        raise MeasureError(f"window stop {stop:.6g} s is not after its start {start:.6g} s")

    slack = 1e-9 * max(abs(start), abs(stop))
    if t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError(
            f"waveform covers {t[0]:.6g} s to {t[-1]:.6g} s, the window needs {start:.6g} s to {stop:.6g} s")

    inside = (t >= start - slack) & (t <= stop + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples between {start:.6g} s and {stop:.6g} s")
    return t[inside], v[inside]


# Carrier

def _rising_crossings(t, v):
    # Arm each crossing only after the signal has gone 10% of its rms below the mean, so that
    # ripple on an edge is not counted as a second crossing
    d = v - _mean(t, v)
    hysteresis = 0.1 * math.sqrt(_mean(t, d * d))
    below = np.where(d < -hysteresis, np.arange(d.size), -1)
    last_below = np.maximum.accumulate(below)

    times = []
    previous = -1
    for i in np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0)):
        if last_below[i] > previous:
            times.append(t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i]))
            previous = i
    return np.array(times)


def frequency(t, v):
    """Carrier frequency in Hz from the rising zero crossings, first to last."""
    t, v = _waveform(t, v)
    crossings = _rising_crossings(t, v)
    periods = crossings.size - 1
    if periods < 8:
        raise MeasureError(f"{max(periods, 0)} whole periods found, at least 8 are needed")

    intervals = np.diff(crossings)
    typical = np.median(intervals)
    if intervals.max() > 1.5 * typical or intervals.min() < 0.5 * typical:
        raise MeasureError(
            f"zero crossings are irregular, periods run from {intervals.min():.4g} s to {intervals.max():.4g} s")
    return periods / (crossings[-1] - crossings[0])


def harmonics(t, v, f0, count):
    """Peak amplitudes in volts of harmonics 1..count over the whole periods of the record."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"harmonic count must be a positive integer, got {count!r}")

    periods = _whole_periods(t[-1] - t[0], f0)
    if periods < 8:
        raise MeasureError(f"{periods} whole periods in the record, at least 8 are needed")

    points = periods * 64 * count
    tau = np.arange(points) * (periods / f0 / points)
    u = _resample(t, v, t[0] + tau, 8 * count * periods, f"harmonic {count} over {periods} periods")
    return np.array([_amplitude(tau, u, k * f0) for k in range(1, count + 1)])


# Levels

def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of this peak amplitude in this resistance."""
    amplitude = _positive(amplitude, "amplitude")
    resistance = _positive(resistance, "resistance")
    return 10.0 * math.log10(amplitude * amplitude / (2.0 * resistance) / 1e-3)


def dbc(amplitude, carrier):
    amplitude = _positive(amplitude, "amplitude")
    carrier = _positive(carrier, "carrier")
    return 20.0 * math.log10(amplitude / carrier)


def average(t, v):
    """Time average of v over the record, by the trapezoid rule on its own time steps."""
    t, v = _waveform(t, v)
    return _mean(t, v)


def peak(t, a, b=None):
    """Largest magnitude of a - b (or of a) in either polarity."""
    t, a = _waveform(t, a, "a")
    if b is not None:
        _, b = _waveform(t, b, "b")
        a = a - b
    return float(np.max(np.abs(a)))


# Envelope and start-up

def _envelope(t, v, f0, start):
    periods = _whole_periods(t[-1] - start, f0)
    if periods < 1:
        raise MeasureError(f"record after {start:.6g} s is shorter than one period")

    points = 128
    times = start + np.arange(periods * points + 1) / (points * f0)
    u = _resample(t, v, times, 8 * periods, f"the envelope over {periods} periods")
    blocks = u[:-1].reshape(periods, points)
    ends = u[points::points]
    highest = np.maximum(blocks.max(axis=1), ends)
    lowest = np.minimum(blocks.min(axis=1), ends)

    centres = start + (np.arange(periods) + 0.5) / f0
    return centres, 0.5 * (highest - lowest)


def envelope(t, v, f0):
    """Centre times and amplitudes (half the peak-to-peak) of each whole period from the first sample."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    return _envelope(t, v, f0, t[0])


def settle_time(t, v, f0, t_start, fraction=0.9):
    """Time from t_start until the amplitude reaches fraction of its final value and stays there."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    t_start = _number(t_start, "t_start")
    fraction = _number(fraction, "fraction")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, got {fraction}")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:.6g} s is outside the record, {t[0]:.6g} s to {t[-1]:.6g} s")
    if (t[-1] - t_start) * f0 < 20:
        raise MeasureError(f"{(t[-1] - t_start) * f0:.1f} periods after t_start, at least 20 are needed")

    # Final amplitude
    centres, amplitude = _envelope(t, v, f0, t_start)
    tail = max(5, math.ceil(0.1 * amplitude.size))
    final = float(np.mean(amplitude[-tail:]))
    if not final > 0:
        raise MeasureError("no oscillation at the end of the record")

    # A record still growing or collapsing at its end has no final amplitude to settle to
    spread = amplitude[-tail:] / final
    if spread.min() < fraction or spread.max() > 2 - fraction:
        raise MeasureError(
            f"amplitude over the last {tail} periods runs from {spread.min():.3f} to {spread.max():.3f}"
            f" of its mean, so the record has not settled")

    # Last upward crossing
    threshold = fraction * final
    below = np.flatnonzero(amplitude < threshold)
    if below.size == 0:
        return float(centres[0] - t_start)

    i = below[-1]
    rise = (threshold - amplitude[i]) / (amplitude[i + 1] - amplitude[i])
    return float(centres[i] + rise / f0 - t_start)


def settled_start(t, v, f0, band):
    """Start of the last stretch of whole periods whose amplitude stays within band of the final one.

    The final amplitude is the mean of the last five periods. A record settled throughout returns
    its first sample.
    """
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    band = _positive(band, "band")
    centres, amplitude = _envelope(t, v, f0, t[0])
    if amplitude.size < 10:
        raise MeasureError(f"{amplitude.size} whole periods in the record, at least 10 are needed")
    final = float(np.mean(amplitude[-5:]))
    if not final > 0:
        raise MeasureError("no oscillation at the end of the record")
    outside = np.flatnonzero(np.abs(amplitude / final - 1) > band)
    if outside.size == 0:
        return float(t[0])
    return float(centres[outside[-1]] + 0.5 / f0)


# Spurs

def _offset_grid(start, stop, f0, offset):
    """Uniform times over whole offset periods from start, fine enough for the carrier and its sidebands."""
    if offset >= f0:
        raise MeasureError(f"offset {offset:.6g} Hz is not below the carrier {f0:.6g} Hz")
    cycles = _whole_periods(stop - start, offset)
    if cycles < 2:
        raise MeasureError(f"{cycles} whole offset periods in the record, at least 2 are needed")
    per_cycle = math.ceil(64 * (f0 + offset) / offset)
    return np.arange(cycles * per_cycle) / (per_cycle * offset), cycles, per_cycle


def _locked_carrier(tau, u, f0, offset, cycles, per_cycle):
    # Move f0 onto the carrier by its phase drift from the first to the last offset period, because a
    # carrier error of df leaks df/offset of the carrier into each sideband bin
    carrier = f0
    for _ in range(2):
        baseband = u * np.exp(-2j * np.pi * carrier * tau)
        first = baseband[:per_cycle].sum()
        last = baseband[-per_cycle:].sum()
        if first == 0 or last == 0:
            raise MeasureError("no carrier in the record")
        carrier += np.angle(last / first) / (2 * np.pi * (cycles - 1) / offset)
    return carrier


def _tone_phasors(tau, u, carrier, offset):
    """Complex amplitudes of the lower sideband, the carrier and the upper sideband.

    The three tones and the mean are fitted together, because over whole offset periods alone the
    carrier's negative-frequency image and the mean still leak about -60 dBc into the sideband bins.
    """
    tones = (carrier - offset, carrier, carrier + offset)
    phases = [2 * np.pi * tone * tau for tone in tones]
    basis = np.column_stack([np.ones_like(tau)] + [f(phase) for phase in phases for f in (np.cos, np.sin)])
    fit = np.linalg.lstsq(basis, u, rcond=None)[0]
    return fit[1::2] - 1j * fit[2::2]


def sidebands(t, v, f0, offset):
    """Lower and upper sideband levels in dBc at f0 - offset and f0 + offset, over whole offset periods."""
    t, v = _waveform(t, v)
    f0 = _positive(f0, "f0")
    offset = _positive(offset, "offset")
    tau, cycles, per_cycle = _offset_grid(t[0], t[-1], f0, offset)
    carrier_periods = _whole_periods(tau[-1], f0)
    u = _resample(t, v, t[0] + tau, 8 * carrier_periods, f"{carrier_periods} carrier periods")

    carrier = _locked_carrier(tau, u, f0, offset, cycles, per_cycle)
    lower, level, upper = np.abs(_tone_phasors(tau, u, carrier, offset))
    return dbc(lower, level), dbc(upper, level)


def sidebands_against(t, v, t_reference, v_reference, f0, offset):
    """Sideband levels in dBc of v less those of a reference run without the modulation, at equal times.

    A carrier that drifts while its bias settles puts energy into the sideband bins of both runs
    alike, so the reference's fitted sideband phasors are subtracted from the run's before they
    are taken over the run's carrier. Both records are read over the times they share.
    """
    t, v = _waveform(t, v)
    t_reference, v_reference = _waveform(t_reference, v_reference, "reference")
    f0 = _positive(f0, "f0")
    offset = _positive(offset, "offset")
    start, stop = max(t[0], t_reference[0]), min(t[-1], t_reference[-1])
    if not stop > start:
        raise MeasureError("the run and its reference share no time")
    tau, cycles, per_cycle = _offset_grid(start, stop, f0, offset)
    carrier_periods = _whole_periods(tau[-1], f0)
    u = _resample(t, v, start + tau, 8 * carrier_periods, f"{carrier_periods} carrier periods")
    reference = _resample(t_reference, v_reference, start + tau, 8 * carrier_periods,
                          f"{carrier_periods} carrier periods of the reference")

    # One carrier for both, so that the phasors of the two fits line up
    carrier = _locked_carrier(tau, reference, f0, offset, cycles, per_cycle)
    run = _tone_phasors(tau, u, carrier, offset)
    base = _tone_phasors(tau, reference, carrier, offset)
    lower, upper = abs(run[0] - base[0]), abs(run[2] - base[2])
    return dbc(lower, abs(run[1])), dbc(upper, abs(run[1]))


def tone(t, v, frequency):
    """Peak amplitude of one tone over the whole periods of the record, integrated on the record's own steps.

    Integrating rather than resampling keeps a carrier far above the tone from folding onto it.
    """
    t, v = _waveform(t, v)
    frequency = _positive(frequency, "frequency")
    periods = _whole_periods(t[-1] - t[0], frequency)
    if periods < 1:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s holds no whole period of {frequency:.4g} Hz")
    end = t[0] + periods / frequency
    inside = t < end
    time = np.append(t[inside], end)
    value = np.append(v[inside], np.interp(end, t, v))
    rotation = np.exp(-2j * np.pi * frequency * (time - t[0]))
    return float(2 * abs(np.trapezoid(value * rotation, time)) / (end - t[0]))


def pushing(f_nominal, f_up, f_down, step):
    """Supply pushing in Hz/V, the larger of the up and down slopes with its sign."""
    f_nominal = _number(f_nominal, "f_nominal")
    f_up = _number(f_up, "f_up")
    f_down = _number(f_down, "f_down")
    step = _positive(step, "step")

    up = (f_up - f_nominal) / step
    down = (f_nominal - f_down) / step
    return up if abs(up) >= abs(down) else down


def step_pushing(delta_up, delta_down, step):
    """Supply pushing in Hz/V from carrier shifts against a run without a step, the larger slope with its sign.

    delta_up is the shift after a step of +step, delta_down the shift after a step of -step.
    """
    delta_up = _number(delta_up, "delta_up")
    delta_down = _number(delta_down, "delta_down")
    step = _positive(step, "step")
    up = delta_up / step
    down = -delta_down / step
    return up if abs(up) >= abs(down) else down


# Device stress

PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vgb": ("g", "b")}


def device_stress(t, terminals, channel, vddl, allowance=0.05):
    """Extremes of Vgs, Vgd, Vds and Vgb of one MOS device from its terminal waveforms.

    terminals holds the d, g, s and b waveforms, channel is "n" or "p". Each pair gets its most
    positive and most negative value, and peak, the larger magnitude of the two. While the device
    is a conducting switch gated from vddl (gate within 10% of vddl of a logic level for 90% of the
    record, channel on by more than vddl/2), its gate's pair with the far end of the channel is judged less the channel's
    own drop, at most allowance. judged is the peak after that, and equals peak everywhere else.
    """
    missing = [name for name in "dgsb" if name not in terminals]
    if missing:
        raise MeasureError(f"terminal waveforms {missing} are missing")
    if channel not in ("n", "p"):
        raise MeasureError(f"channel must be 'n' or 'p', got {channel!r}")
    vddl = _positive(vddl, "vddl")
    allowance = _number(allowance, "allowance")
    if allowance < 0:
        raise MeasureError(f"allowance must not be negative, got {allowance}")
    waves = {}
    for name in "dgsb":
        checked, waves[name] = _waveform(t, terminals[name], name)
    t = checked
    d, g, s = waves["d"], waves["g"], waves["s"]

    # Conducting switch gated from a logic level, which its gate must sit at for 90% of the record
    logic = np.minimum(np.abs(g), np.abs(g - vddl)) <= 0.1 * vddl
    if _mean(t, logic.astype(float)) < 0.9:
        logic[:] = False
    if channel == "n":
        overdrive = g - np.minimum(d, s)
        sign = 1.0
    else:
        overdrive = np.maximum(d, s) - g
        sign = -1.0
    switch = logic & (overdrive > vddl / 2)

    # The channel drop is what the gate's pair with the far end of the channel has over the near one
    relief = {"vgs": np.where(switch, np.clip(sign * (d - s), 0.0, allowance), 0.0),
              "vgd": np.where(switch, np.clip(sign * (s - d), 0.0, allowance), 0.0)}

    table = {}
    for pair, (a, b) in PAIRS.items():
        difference = waves[a] - waves[b]
        magnitude = np.abs(difference)
        judged = magnitude - relief.get(pair, 0.0)
        table[pair] = {"high": float(difference.max()), "low": float(difference.min()),
                       "peak": float(magnitude.max()), "judged": float(judged.max())}
    table["allowance_v"] = float(max(relief["vgs"].max(), relief["vgd"].max()))
    return table


def worst_stress(tables, pair):
    """Device and judged peak of the device with the largest judged peak of one pair."""
    if not tables:
        raise MeasureError("no device to judge")
    if pair not in PAIRS:
        raise MeasureError(f"unknown pair {pair!r}, known are {list(PAIRS)}")
    worst = None
    for device, table in tables.items():
        try:
            value = _number(table[pair]["judged"], f"{device} {pair}")
        except (KeyError, TypeError) as error:
            raise MeasureError(f"{device} has no judged {pair}") from error
        if worst is None or value > worst[1]:
            worst = (device, value)
    return worst


# Small-signal figures

def crossings(x, y, rising=True):
    """x where y crosses zero upwards (or downwards), by linear interpolation."""
    x, y = _waveform(x, y, "y")
    if rising:
        found = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    else:
        found = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    return x[found] - y[found] * (x[found + 1] - x[found]) / (y[found + 1] - y[found])


def notch_ratio(f, magnitude, f0):
    """Transfer at 2 f0 over that at f0, in dB, interpolated in a sweep that must hold both."""
    f, magnitude = _waveform(f, magnitude, "magnitude")
    f0 = _positive(f0, "f0")
    if f0 < f[0] or 2 * f0 > f[-1]:
        raise MeasureError(f"sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not hold {f0:.4g} and {2 * f0:.4g} Hz")
    low, high = np.interp(f0, f, magnitude), np.interp(2 * f0, f, magnitude)
    return dbc(high, low)


def overlaps(spans):
    """Overlap in Hz of each pair of neighbouring coarse codes, from {coarse: (lowest, highest)} carriers.

    A higher coarse code tunes lower, so the overlap of c and c + 1 is the highest carrier of c + 1
    less the lowest of c; a gap comes out negative.
    """
    if len(spans) < 2:
        raise MeasureError(f"{len(spans)} coarse codes given, at least 2 are needed")
    result = {}
    for coarse in sorted(spans):
        if coarse + 1 not in spans:
            continue
        low = _number(spans[coarse][0], f"lowest carrier of {coarse}")
        high = _number(spans[coarse + 1][1], f"highest carrier of {coarse + 1}")
        if not spans[coarse][1] > low:
            raise MeasureError(f"coarse {coarse}: its span {spans[coarse]} does not rise")
        result[(coarse, coarse + 1)] = high - low
    if not result:
        raise MeasureError(f"no neighbouring coarse codes among {sorted(spans)}")
    return result


# Start-up from noise

def noise_t90(tau, amplitude, v_noise, fraction=0.9, approach=0.7):
    """Time for a tank growing with time constant tau from v_noise to fraction of amplitude.

    The growth is exponential up to the final amplitude, and approach (in units of tau) covers the
    slowing as the loop saturates.
    """
    tau = _positive(tau, "tau")
    amplitude = _positive(amplitude, "amplitude")
    v_noise = _positive(v_noise, "v_noise")
    if not fraction * amplitude > v_noise:
        raise MeasureError(f"noise {v_noise:.4g} V is not below {fraction} of the amplitude {amplitude:.4g} V")
    return tau * (math.log(fraction * amplitude / v_noise) + approach)


def integrated_noise(f, density, low, high):
    """rms over [low, high] in Hz of a noise density given per root hertz, by the trapezoid rule."""
    f, density = _waveform(f, density, "density")
    low = _positive(low, "low")
    high = _positive(high, "high")
    if not high > low:
        raise MeasureError(f"band {low:.4g} to {high:.4g} Hz is empty")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasureError(f"density covers {f[0]:.4g} to {f[-1]:.4g} Hz, the band needs {low:.4g} to {high:.4g} Hz")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 points of the density inside the band")
    return math.sqrt(float(np.trapezoid(density[inside] ** 2, f[inside])))
