"""Measurements of the low-range tail reference: loop gain, phase margin and settling."""

import numpy as np

from intank.measure import MeasureError


def _finite(values, name):
    values = np.asarray(values)
    if values.size < 2:
        raise MeasureError(f"{name} has fewer than two points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def _sweep(x, y, x_name, y_name):
    """Two finite records of one length, x strictly rising."""
    x = _finite(x, x_name)
    y = _finite(y, y_name)
    if x.shape != y.shape:
        raise MeasureError(f"{x_name} and {y_name} differ in length")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} does not rise")
    return x, y


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injections at one break.

    voltage_ratio is -v(return side)/v(forward side) with a series voltage injected between the
    two sides. current_ratio is the part of a current injected at the forward side that flows on
    through the break into the return side, over the part that flows into the forward side. Together
    they cancel the loading of the break, whatever the impedances on either side.
    """
    tv = _finite(voltage_ratio, "voltage ratio")
    ti = _finite(current_ratio, "current ratio")
    if tv.shape != ti.shape:
        raise MeasureError("voltage and current ratios differ in length")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, loop_gain):
    """Unity-gain frequency and phase margin in degrees of a complex loop gain over rising f.

    The loop must have gain above one and a phase near zero at the lowest frequency (negative
    feedback), and the first crossing of unity gain counts.
    """
    f, gain = _sweep(f, loop_gain, "frequency", "loop gain")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude[0]:.1f} dB at {f[0]:.3g} Hz, not above unity")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase is {phase[0]:.0f} degrees at {f[0]:.3g} Hz, so the loop is not negative feedback")

    below = np.flatnonzero(magnitude <= 0)
    if below.size == 0:
        raise MeasureError(f"loop gain stays above unity up to {f[-1]:.3g} Hz")
    i = below[0] - 1
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    log_f = np.log10(f[i]) + share * (np.log10(f[i + 1]) - np.log10(f[i]))
    crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
    return 10 ** log_f, 180 + crossing_phase


def settle_time(t, v, start, band, final):
    """Time from start until v enters and stays within band (a fraction) of final.

    final comes from outside the record (an operating point), so that a record cut off while v
    still moves ends outside the band and fails. v must lie outside the band somewhere after start.
    """
    t, v = _sweep(t, v, "time", "waveform")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.3g} s lies outside the record")
    if not np.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final} cannot scale a band")

    error = np.abs(v / final - 1) - band
    outside = np.flatnonzero((t >= start) & (error > 0))
    if outside.size == 0:
        raise MeasureError("waveform is inside the band from the start, so no settling was seen")
    i = outside[-1]
    if i == t.size - 1:
        raise MeasureError("waveform ends outside the band")
    share = error[i] / (error[i] - error[i + 1])
    return t[i] + share * (t[i + 1] - t[i]) - start
