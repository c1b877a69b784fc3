import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import jv

from intank.measure import (MeasureError, average, crossings, dbc, dbm, device_stress, envelope, frequency,
                            harmonics, integrated_noise, noise_t90, notch_ratio, overlaps, peak, pushing, read_wrdata,
                            settle_time, settled_start, sidebands, sidebands_against, step_pushing, tone, window,
                            worst_stress)

CASES = Path(__file__).parent / "cases"
CARRIER = 2.4413e9

# A second carrier near the low end of the tuning range
CARRIERS = [CARRIER, 2.17e9]


def jittered_grid(stop, seed):
    # Steps of 1.2 to 4 ps, with a stretch of 10 to 16 ps where the simulator's step grows
    rng = np.random.default_rng(seed)
    edges = [0.0, 0.4 * stop, 0.5 * stop, stop]
    steps = [(1.2e-12, 4e-12), (10e-12, 16e-12), (1.2e-12, 4e-12)]
    pieces = [[0.0]]
    for start, end, (low, high) in zip(edges, edges[1:], steps):
        times = start + np.cumsum(rng.uniform(low, high, int((end - start) / low) + 2))
        pieces.append(times[times < end])
    pieces.append([stop])
    return np.concatenate(pieces)


def level(dbc_value):
    return 10 ** (dbc_value / 20)


# Frequency

@pytest.mark.parametrize("carrier", CARRIERS)
def test_frequency_of_offset_tone_with_harmonics(carrier):
    t = jittered_grid(100e-9, 1)
    phase = 2 * np.pi * carrier * t
    v = 0.3 + 0.8 * np.sin(phase + 0.4) + 0.8 * level(-30) * np.sin(2 * phase + 1.0) + 0.016 * np.sin(3 * phase + 2.0)
    assert abs(frequency(t, v) - carrier) < 10e3


def test_frequency_needs_eight_periods():
    # Rising crossings fall at 0.2, 1.2, ... periods, so 7.9 periods hold 7 whole ones and 8.9 hold 8
    t = jittered_grid(7.9 / CARRIER, 2)
    with pytest.raises(MeasureError, match="7 whole periods found, at least 8"):
        frequency(t, np.sin(2 * np.pi * (CARRIER * t - 0.2)))

    t = jittered_grid(8.9 / CARRIER, 2)
    assert abs(frequency(t, np.sin(2 * np.pi * (CARRIER * t - 0.2))) - CARRIER) < 10e3


def test_frequency_of_flat_record_fails():
    t = jittered_grid(10e-9, 3)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 0.5))


# Harmonics and power

def test_power_units():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm(1.0, 100.0) == pytest.approx(6.9897, abs=1e-3)
    assert dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert dbc(0.01, 1.0) == pytest.approx(-40.0, abs=1e-9)
    assert dbc(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("carrier", CARRIERS)
def test_harmonics_of_known_tone(carrier):
    t = jittered_grid(60e-9, 4)
    phase = 2 * np.pi * carrier * t
    v = 0.2 + np.cos(phase + 0.3) + level(-41) * np.cos(2 * phase + 1.1) + level(-33) * np.cos(3 * phase - 0.5)
    amplitude = harmonics(t, v, frequency(t, v), 3)
    assert dbm(amplitude[0]) == pytest.approx(10.0, abs=0.05)
    assert dbc(amplitude[1], amplitude[0]) == pytest.approx(-41.0, abs=0.3)
    assert dbc(amplitude[2], amplitude[0]) == pytest.approx(-33.0, abs=0.3)


def test_harmonics_needs_eight_periods():
    t = jittered_grid(7.99 / CARRIER, 5)
    with pytest.raises(MeasureError, match="7 whole periods in the record, at least 8"):
        harmonics(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 3)

    t = jittered_grid(8.01 / CARRIER, 5)
    assert harmonics(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 3)[0] == pytest.approx(1.0, rel=1e-3)


def test_levels_reject_zero():
    with pytest.raises(MeasureError):
        dbm(0.0)
    with pytest.raises(MeasureError):
        dbc(0.1, 0.0)


# Sidebands

@pytest.mark.parametrize("side", [-1, 1])
def test_single_sideband_is_on_its_side(side):
    offset = 20e6
    t = jittered_grid(110e-9, 6)
    v = np.cos(2 * np.pi * CARRIER * t) + level(-30) * np.cos(2 * np.pi * (CARRIER + side * offset) * t + 0.7)
    lower, upper = sidebands(t, v, frequency(t, v), offset)
    present, absent = (upper, lower) if side > 0 else (lower, upper)
    assert present == pytest.approx(-30.0, abs=0.5)
    assert absent < -60.0


def test_am_and_fm_sidebands_are_unequal():
    offset = 2e6
    am_index = 0.04
    fm_index = 0.02
    t = jittered_grid(1.1e-6, 7)
    modulation = 2 * np.pi * offset * t
    v = 0.7 * (1 + am_index * np.cos(modulation)) * np.cos(2 * np.pi * CARRIER * t + fm_index * np.sin(modulation))

    # Upper sideband J1 + m/2 (J0 + J2), lower -J1 + m/2 (J0 + J2), both over the carrier J0
    common = am_index / 2 * (jv(0, fm_index) + jv(2, fm_index))
    expected_upper = 20 * math.log10((common + jv(1, fm_index)) / jv(0, fm_index))
    expected_lower = 20 * math.log10((common - jv(1, fm_index)) / jv(0, fm_index))

    lower, upper = sidebands(t, v, frequency(t, v), offset)
    assert lower == pytest.approx(expected_lower, abs=0.3)
    assert upper == pytest.approx(expected_upper, abs=0.3)
    assert upper - lower > 8.0


def test_sidebands_need_two_offset_periods():
    t = jittered_grid(99.9e-9, 8)
    with pytest.raises(MeasureError, match="1 whole offset periods in the record, at least 2"):
        sidebands(t, np.cos(2 * np.pi * CARRIER * t), CARRIER, 20e6)


def drifting_runs(fm_index, am_index, seed):
    """A run with tone FM and AM at 2 MHz and its reference without them, both drifting 300 kHz in 1 us."""
    offset = 2e6
    t = jittered_grid(1.01e-6, seed)
    drift = 2 * np.pi * 0.5 * 300e3 / 1e-6 * t ** 2
    modulation = 2 * np.pi * offset * t
    reference = 0.7 * np.cos(2 * np.pi * CARRIER * t + drift)
    run = 0.7 * (1 + am_index * np.cos(modulation)) * np.cos(2 * np.pi * CARRIER * t + drift
                                                            + fm_index * np.sin(modulation))
    return t, run, reference, offset


def test_sidebands_against_a_reference_remove_the_drift():
    fm_index, am_index = 0.006, 0.004
    t, run, reference, offset = drifting_runs(fm_index, am_index, 11)
    common = am_index / 2 * (jv(0, fm_index) + jv(2, fm_index))
    expected_lower = 20 * math.log10(abs(common - jv(1, fm_index)) / jv(0, fm_index))
    expected_upper = 20 * math.log10((common + jv(1, fm_index)) / jv(0, fm_index))

    lower, upper = sidebands_against(t, run, t, reference, frequency(t, reference), offset)
    assert lower == pytest.approx(expected_lower, abs=0.3)
    assert upper == pytest.approx(expected_upper, abs=0.3)

    # The drift alone sits well above the lower sideband, so the plain reading misses it
    plain_lower, _ = sidebands(t, run, frequency(t, run), offset)
    assert abs(plain_lower - expected_lower) > 3


def test_sidebands_against_a_reference_keep_their_sides():
    t, run, reference, offset = drifting_runs(0.0, 0.0, 12)
    upper_only = run + 0.7 * level(-45) * np.cos(2 * np.pi * (CARRIER + offset) * t + 0.3)
    lower, upper = sidebands_against(t, upper_only, t, reference, CARRIER, offset)
    assert upper == pytest.approx(-45.0, abs=0.3)
    assert lower < -70


def test_sidebands_against_a_reference_on_other_time_steps():
    fm_index = 0.01
    t, run, reference, offset = drifting_runs(fm_index, 0.0, 13)
    t_reference = jittered_grid(1.01e-6, 14)
    reference = 0.7 * np.cos(2 * np.pi * CARRIER * t_reference + 2 * np.pi * 0.5 * 300e3 / 1e-6 * t_reference ** 2)
    lower, upper = sidebands_against(t, run, t_reference, reference, CARRIER, offset)
    expected = 20 * math.log10(jv(1, fm_index) / jv(0, fm_index))
    assert lower == pytest.approx(expected, abs=0.3) and upper == pytest.approx(expected, abs=0.3)


def test_sidebands_against_a_truncated_reference_fail():
    t, run, reference, offset = drifting_runs(0.01, 0.0, 15)
    short = t < 0.9e-6
    with pytest.raises(MeasureError, match="1 whole offset periods"):
        sidebands_against(t, run, t[short], reference[short], CARRIER, offset)


def test_tone_under_a_carrier():
    t = jittered_grid(1.01e-6, 16)
    v = 0.5 + 1e-3 * np.sin(2 * np.pi * 2e6 * t + 0.4) + 0.01 * np.sin(2 * np.pi * CARRIER * t)
    assert tone(t, v, 2e6) == pytest.approx(1e-3, rel=0.01)


def test_tone_needs_a_whole_period():
    t = np.linspace(0, 0.4e-6, 1001)
    with pytest.raises(MeasureError, match="no whole period"):
        tone(t, np.sin(2 * np.pi * 2e6 * t), 2e6)


# Peaks

def test_peak_takes_either_polarity():
    t = np.linspace(0.0, 4 / CARRIER, 4001)
    wave = np.sin(2 * np.pi * CARRIER * t)
    assert peak(t, 0.2 + 0.5 * wave) == pytest.approx(0.7, abs=1e-6)
    assert peak(t, -0.4 + 0.5 * wave) == pytest.approx(0.9, abs=1e-6)


def test_peak_of_difference():
    t = np.linspace(0.0, 4 / CARRIER, 4001)
    wave = np.sin(2 * np.pi * CARRIER * t)
    gate = 0.1 + 0.3 * wave
    drain = 0.4 - 0.5 * wave
    assert peak(t, gate, drain) == pytest.approx(1.1, abs=1e-6)
    assert peak(t, drain, gate) == pytest.approx(1.1, abs=1e-6)
    assert peak(t, gate + 0.9, drain) == pytest.approx(1.4, abs=1e-6)


def test_average_on_uneven_steps():
    t = np.sort(np.concatenate([np.linspace(0.0, 1e-9, 7), np.linspace(0.0, 1e-9, 301)[1:-1]]))
    t = np.unique(t)
    assert average(t, 2.0 + 0.0 * t) == pytest.approx(2.0)
    assert average(t, 4.0 * t / 1e-9) == pytest.approx(2.0, rel=1e-9)


def test_peak_rejects_mismatched_lengths():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        peak(t, np.zeros(11), np.zeros(10))


# Pushing

@pytest.mark.parametrize("sign", [1, -1])
def test_pushing_keeps_larger_slope_in_both_orders(sign):
    nominal = 2.44e9
    step = 0.01
    small = sign * 0.3e6
    large = sign * 0.5e6
    assert pushing(nominal, nominal + small, nominal - large, step) == pytest.approx(sign * 50e6)
    assert pushing(nominal, nominal + large, nominal - small, step) == pytest.approx(sign * 50e6)


def test_pushing_needs_positive_step():
    with pytest.raises(MeasureError):
        pushing(2.44e9, 2.4403e9, 2.4396e9, 0.0)
    with pytest.raises(MeasureError):
        pushing(2.44e9, 2.4403e9, 2.4396e9, -0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_pushing_keeps_larger_slope_in_both_orders(sign):
    step = 0.01
    small = sign * 0.3e6
    large = sign * 0.5e6
    assert step_pushing(small, -large, step) == pytest.approx(sign * 50e6)
    assert step_pushing(large, -small, step) == pytest.approx(sign * 50e6)


def test_step_pushing_reads_the_down_step_with_its_sign():
    # A carrier that rises after the down step pushes the other way
    assert step_pushing(0.1e6, 0.4e6, 0.01) == pytest.approx(-40e6)


def test_step_pushing_rejects_bad_input():
    with pytest.raises(MeasureError):
        step_pushing(0.3e6, -0.3e6, 0.0)
    with pytest.raises(MeasureError):
        step_pushing(float("nan"), -0.3e6, 0.01)
    with pytest.raises(MeasureError):
        step_pushing("garbled", -0.3e6, 0.01)


# Device stress

def stress_grid():
    t = np.linspace(0.0, 4 / CARRIER, 4001)
    return t, np.sin(2 * np.pi * CARRIER * t)


def test_stress_of_nmos_in_both_polarities():
    t, wave = stress_grid()
    terminals = {"d": 0.5 - 0.4 * wave, "g": 0.45 + 0.7 * wave, "s": 0.1 + 0.1 * wave, "b": 0 * t}
    table = device_stress(t, terminals, "n", 1.2)
    assert table["vgs"]["high"] == pytest.approx(0.95, abs=1e-6)
    assert table["vgs"]["low"] == pytest.approx(-0.25, abs=1e-6)
    assert table["vgd"]["high"] == pytest.approx(1.05, abs=1e-6)
    assert table["vgd"]["low"] == pytest.approx(-1.15, abs=1e-6)
    assert table["vgd"]["peak"] == pytest.approx(1.15, abs=1e-6)
    assert table["vds"]["peak"] == pytest.approx(0.9, abs=1e-6)
    assert table["vgb"]["peak"] == pytest.approx(1.15, abs=1e-6)
    assert table["vgd"]["judged"] == table["vgd"]["peak"]
    assert table["allowance_v"] == 0


def test_stress_of_off_hold_pmos_is_not_relieved():
    # Gate at vddl, drain on a tank that dips 0.15 V below vss: 1.47 V at fast_hot
    t, wave = stress_grid()
    terminals = {"d": 0.3 + 0.45 * wave, "g": 1.32 + 0 * t, "s": 0.3 + 0 * t, "b": 0.3 + 0 * t}
    table = device_stress(t, terminals, "p", 1.32)
    assert table["vgd"]["peak"] == pytest.approx(1.47, abs=1e-6)
    assert table["vgd"]["judged"] == pytest.approx(1.47, abs=1e-6)
    assert table["vgd"]["high"] == pytest.approx(1.47, abs=1e-6)


@pytest.mark.parametrize("dip, judged", [(0.03, 1.32), (0.08, 1.35)])
def test_conducting_switch_is_relieved_by_its_channel_drop(dip, judged):
    t, wave = stress_grid()
    terminals = {"d": dip * wave, "g": 1.32 + 0 * t, "s": 0 * t, "b": 0 * t}
    table = device_stress(t, terminals, "n", 1.32)
    assert table["vgd"]["peak"] == pytest.approx(1.32 + dip, abs=1e-6)
    assert table["vgd"]["judged"] == pytest.approx(judged, abs=1e-6)
    assert table["vgs"]["judged"] == pytest.approx(1.32, abs=1e-6)
    assert table["vds"]["judged"] == pytest.approx(dip, abs=1e-6)


def test_conducting_pmos_switch_is_relieved_on_its_far_end():
    t, wave = stress_grid()
    terminals = {"d": 1.32 + 0.03 * wave, "g": 0 * t, "s": 1.32 + 0 * t, "b": 1.32 + 0 * t}
    table = device_stress(t, terminals, "p", 1.32)
    assert table["vgd"]["peak"] == pytest.approx(1.35, abs=1e-6)
    assert table["vgd"]["judged"] == pytest.approx(1.32, abs=1e-6)


def test_gate_overshoot_of_a_switch_is_not_relieved():
    t, wave = stress_grid()
    terminals = {"d": 0 * t, "g": 1.32 + 0.04 * wave, "s": 0 * t, "b": 0 * t}
    table = device_stress(t, terminals, "n", 1.32)
    assert table["vgs"]["judged"] == pytest.approx(1.36, abs=1e-6)
    assert table["vgd"]["judged"] == pytest.approx(1.36, abs=1e-6)


def test_device_with_analog_gate_is_not_relieved():
    t, wave = stress_grid()
    terminals = {"d": 0.06 * wave, "g": 0.8 + 0 * t, "s": 0 * t, "b": 0 * t}
    table = device_stress(t, terminals, "n", 1.32)
    assert table["vgd"]["judged"] == pytest.approx(0.86, abs=1e-6)


def test_stress_rejects_bad_input():
    t, wave = stress_grid()
    good = {"d": wave, "g": wave, "s": 0 * t, "b": 0 * t}
    with pytest.raises(MeasureError, match="missing"):
        device_stress(t, {"d": wave, "g": wave, "s": 0 * t}, "n", 1.2)
    with pytest.raises(MeasureError):
        device_stress(t, dict(good, g=wave[:-1]), "n", 1.2)
    garbled = wave.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        device_stress(t, dict(good, d=garbled), "n", 1.2)
    with pytest.raises(MeasureError):
        device_stress(t, good, "x", 1.2)
    with pytest.raises(MeasureError):
        device_stress(t, good, "n", 0.0)


def test_worst_stress_in_both_orders():
    low = {"vgs": {"judged": 1.1}, "vgd": {"judged": 1.3}}
    high = {"vgs": {"judged": 1.2}, "vgd": {"judged": 0.9}}
    assert worst_stress({"a": low, "b": high}, "vgs") == ("b", 1.2)
    assert worst_stress({"b": high, "a": low}, "vgs") == ("b", 1.2)
    assert worst_stress({"a": low, "b": high}, "vgd") == ("a", 1.3)
    assert worst_stress({"b": high, "a": low}, "vgd") == ("a", 1.3)


def test_worst_stress_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst_stress({}, "vgs")
    with pytest.raises(MeasureError):
        worst_stress({"a": {"vgs": {"judged": 1.0}}}, "vgd")
    with pytest.raises(MeasureError):
        worst_stress({"a": {"vgs": {"judged": "garbled"}}}, "vgs")
    with pytest.raises(MeasureError):
        worst_stress({"a": {"vgs": {"judged": 1.0}}}, "vsb")


# Small-signal figures

def test_crossings_by_direction():
    x = np.linspace(0.0, 10.0, 101)
    y = np.sin(x)
    assert np.allclose(crossings(x, y), [2 * np.pi], atol=2e-3)
    assert np.allclose(crossings(x, y, rising=False), [np.pi, 3 * np.pi], atol=2e-3)
    with pytest.raises(MeasureError):
        crossings(x[::-1], y)


def test_notch_ratio_and_its_direction():
    f = np.linspace(2.3e9, 5.0e9, 1081)
    magnitude = np.where(f < 3.5e9, 20.0, 0.2)
    assert notch_ratio(f, magnitude, 2.44e9) == pytest.approx(-40.0, abs=1e-9)
    rising = np.where(f < 3.5e9, 0.2, 20.0)
    assert notch_ratio(f, rising, 2.44e9) == pytest.approx(40.0, abs=1e-9)


def test_notch_ratio_needs_both_tones():
    f = np.linspace(2.3e9, 4.5e9, 881)
    with pytest.raises(MeasureError, match="does not hold"):
        notch_ratio(f, np.ones_like(f), 2.44e9)
    with pytest.raises(MeasureError):
        notch_ratio(f, np.ones_like(f), 2.2e9)


def test_overlaps_of_neighbouring_codes():
    spans = {3: (2.46e9, 2.52e9), 4: (2.42e9, 2.47e9), 5: (2.37e9, 2.415e9)}
    gaps = overlaps(spans)
    assert gaps[(3, 4)] == pytest.approx(10e6)
    assert gaps[(4, 5)] == pytest.approx(-5e6)
    assert set(gaps) == {(3, 4), (4, 5)}


def test_overlaps_reject_bad_spans():
    with pytest.raises(MeasureError):
        overlaps({3: (2.46e9, 2.52e9)})
    with pytest.raises(MeasureError, match="does not rise"):
        overlaps({3: (2.52e9, 2.46e9), 4: (2.42e9, 2.47e9)})
    with pytest.raises(MeasureError, match="no neighbouring"):
        overlaps({3: (2.46e9, 2.52e9), 5: (2.37e9, 2.415e9)})
    with pytest.raises(MeasureError):
        overlaps({3: (None, 2.52e9), 4: (2.42e9, 2.47e9)})


# Start-up from noise

def test_noise_t90_known_answer():
    # 5 ns (ln(0.9 * 0.4 / 40e-6) + 0.7)
    assert noise_t90(5e-9, 0.4, 40e-6) == pytest.approx(49.03e-9, abs=0.01e-9)
    assert noise_t90(10e-9, 0.4, 40e-6) == pytest.approx(98.06e-9, abs=0.02e-9)
    assert noise_t90(5e-9, 0.4, 80e-6) == pytest.approx(49.03e-9 - 5e-9 * math.log(2), abs=0.01e-9)


def test_noise_t90_rejects_bad_input():
    with pytest.raises(MeasureError, match="not below"):
        noise_t90(5e-9, 0.4, 0.5)
    with pytest.raises(MeasureError):
        noise_t90(5e-9, 0.4, 0.0)
    with pytest.raises(MeasureError):
        noise_t90(-5e-9, 0.4, 40e-6)
    with pytest.raises(MeasureError):
        noise_t90(float("inf"), 0.4, 40e-6)


def test_integrated_noise_of_flat_density():
    f = np.linspace(1.8e9, 3.2e9, 1401)
    assert integrated_noise(f, np.full_like(f, 1e-9), 2.0e9, 3.0e9) == pytest.approx(math.sqrt(1e-18 * 1e9), rel=1e-9)
    ramp = 1e-9 * np.sqrt((f - 1.8e9) / 1e9)
    assert integrated_noise(f, ramp, 1.8e9, 2.8e9) == pytest.approx(math.sqrt(1e-18 * 1e9 / 2), rel=1e-6)


def test_integrated_noise_rejects_bad_input():
    f = np.linspace(1.8e9, 3.2e9, 1401)
    with pytest.raises(MeasureError, match="covers"):
        integrated_noise(f, np.full_like(f, 1e-9), 1.5e9, 3.0e9)
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise(f, np.full_like(f, -1e-9), 2.0e9, 3.0e9)
    with pytest.raises(MeasureError, match="empty"):
        integrated_noise(f, np.full_like(f, 1e-9), 3.0e9, 2.0e9)
    garbled = np.full_like(f, 1e-9)
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        integrated_noise(f, garbled, 2.0e9, 3.0e9)


# Start-up

def growing(t):
    return 0.6 / (1 + np.exp(-(t - 30e-9) / 2e-9))


def test_settle_time_of_saturating_envelope():
    t = jittered_grid(100e-9, 9)
    v = 0.5 + growing(t) * np.sin(2 * np.pi * CARRIER * t)
    expected = 30e-9 + 2e-9 * math.log(9) - 10e-9
    assert abs(settle_time(t, v, CARRIER, 10e-9) - expected) < 1 / CARRIER


def test_settle_time_moves_past_a_dip():
    def dipped(x):
        return growing(x) * (1 - 0.25 * np.exp(-((x - 60e-9) / 3e-9) ** 2))

    t = jittered_grid(100e-9, 10)
    v = 0.5 + dipped(t) * np.sin(2 * np.pi * CARRIER * t)
    expected = brentq(lambda x: dipped(x) - 0.9 * 0.6, 60e-9, 75e-9) - 10e-9
    assert abs(settle_time(t, v, CARRIER, 10e-9) - expected) < 1 / CARRIER


def test_settle_time_of_an_overshooting_envelope():
    # 8% overshoot, so 90% of the peak and 90% of the final 0.6 V are both crossed once on the rise
    def overshooting(x):
        return 0.6 / (1 + np.exp(-(x - 30e-9) / 4e-9)) * (1 + 0.1 * np.exp(-((x - 45e-9) / 8e-9) ** 2))

    t = jittered_grid(100e-9, 18)
    v = 0.5 + overshooting(t) * np.sin(2 * np.pi * CARRIER * t)
    expected = brentq(lambda x: overshooting(x) - 0.9 * 0.6, 20e-9, 45e-9) - 10e-9
    peak = overshooting(np.linspace(40e-9, 55e-9, 1501)).max()
    from_peak = brentq(lambda x: overshooting(x) - 0.9 * peak, 20e-9, 45e-9) - 10e-9
    assert from_peak - expected > 4 / CARRIER
    assert abs(settle_time(t, v, CARRIER, 10e-9) - expected) < 1 / CARRIER


def test_settle_time_fails_when_still_growing():
    t = jittered_grid(100e-9, 11)
    v = 1e-3 * np.exp((t - 10e-9) / 5e-9) * np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, v, CARRIER, 10e-9)


def test_settle_time_fails_without_oscillation():
    t = jittered_grid(100e-9, 12)
    with pytest.raises(MeasureError):
        settle_time(t, np.full_like(t, 0.5), CARRIER, 10e-9)


def test_settle_time_needs_twenty_periods():
    t = jittered_grid(100e-9, 13)
    v = growing(t) * np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(MeasureError, match="at least 20"):
        settle_time(t, v, CARRIER, 100e-9 - 19.9 / CARRIER)


def grown(t, settle):
    return np.minimum(t / settle, 1.0) * np.sin(2 * np.pi * CARRIER * t)


def test_settled_start_of_a_run_that_stops_growing():
    t = np.linspace(0, 25e-9, 100001)
    start = settled_start(t, grown(t, 12e-9), CARRIER, 0.02)
    assert start == pytest.approx(0.98 * 12e-9, abs=2 / CARRIER)


def test_settled_start_of_a_flat_run_is_its_first_sample():
    t = np.linspace(5e-9, 25e-9, 80001)
    assert settled_start(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 0.02) == 5e-9


def test_settled_start_of_a_drift():
    # 1% a nanosecond, so the last 2% lies about 2 ns plus half of the five final periods before the end
    t = np.linspace(0, 25e-9, 100001)
    amplitude = 1 + 0.01e9 * t
    start = settled_start(t, amplitude * np.sin(2 * np.pi * CARRIER * t), CARRIER, 0.02)
    final = 1 + 0.01e9 * (25e-9 - 2.5 / CARRIER)
    assert start == pytest.approx((final * 0.98 - 1) / 0.01e9, abs=1 / CARRIER)


def test_settled_start_rejects_bad_input():
    t = np.linspace(0, 2e-9, 8001)
    with pytest.raises(MeasureError, match="at least 10"):
        settled_start(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 0.02)
    t = np.linspace(0, 25e-9, 100001)
    with pytest.raises(MeasureError, match="no oscillation"):
        settled_start(t, 0 * t, CARRIER, 0.02)
    with pytest.raises(MeasureError, match="band must be positive"):
        settled_start(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, 0)


def test_envelope_amplitude_and_centres():
    t = jittered_grid(20e-9, 14)
    centres, amplitude = envelope(t, 0.3 + 0.25 * np.sin(2 * np.pi * CARRIER * t + 1.0), CARRIER)
    assert amplitude.size == math.floor(20e-9 * CARRIER)
    assert np.allclose(amplitude, 0.25, rtol=2e-3)
    assert centres[0] == pytest.approx(0.5 / CARRIER)


# Truncated records

def test_window_beyond_data_fails():
    t = jittered_grid(50e-9, 15)
    v = np.sin(2 * np.pi * CARRIER * t)
    with pytest.raises(MeasureError, match="covers"):
        window(t, v, 10e-9, 60e-9)
    with pytest.raises(MeasureError, match="covers"):
        window(t[t > 5e-9], v[t > 5e-9], 0.0, 20e-9)


def test_window_keeps_inside_samples():
    t = jittered_grid(50e-9, 16)
    inside, values = window(t, 2 * t, 10e-9, 20e-9)
    assert inside[0] >= 10e-9 and inside[-1] <= 20e-9
    assert inside[0] - 10e-9 < 5e-12 and 20e-9 - inside[-1] < 5e-12
    assert np.array_equal(values, 2 * inside)


# Waveform files

def test_read_wrdata_columns():
    t, vectors = read_wrdata(CASES / "wrdata_two.txt", ["v(gate)", "v(out)"])
    assert np.allclose(t, np.arange(6) * 1e-12, rtol=0, atol=1e-24)
    assert np.allclose(vectors["v(gate)"], np.arange(6) * 0.1)
    assert np.allclose(vectors["v(out)"], 1.0 - np.arange(6) * 0.05)


def test_read_wrdata_round_trip(tmp_path):
    t = jittered_grid(20e-9, 17)
    phase = 2 * np.pi * CARRIER * t
    path = tmp_path / "tone.txt"
    np.savetxt(path, np.column_stack([t, 0.5 + 0.4 * np.sin(phase), t, 0.1 * np.cos(phase)]), fmt="% .8e")
    t_read, vectors = read_wrdata(path, ["v(a)", "v(b)"])
    assert abs(frequency(t_read, vectors["v(a)"]) - CARRIER) < 10e3
    assert harmonics(t_read, vectors["v(b)"], CARRIER, 1)[0] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "line 4.*not a finite number"),
    ("wrdata_ragged.txt", "line 5.*ragged"),
    ("wrdata_columns.txt", "6 columns, 4 expected"),
    ("wrdata_time.txt", "line 3.*time column 3"),
    ("wrdata_backwards.txt", "line 5.*does not increase"),
])
def test_read_wrdata_rejects_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["v(gate)", "v(out)"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)
