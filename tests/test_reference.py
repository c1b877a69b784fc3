import numpy as np
import pytest

from intank.measure import MeasureError
from intank.reference import double_injection, phase_margin, settle_time

F = np.logspace(1, 10, 1801)


def two_pole(f, dc_gain, first, second):
    s = 1j * f
    return dc_gain / ((1 + s / first) * (1 + s / second))


# Double injection

def loaded_loop(f):
    """Two transconductors around a break whose both sides have finite impedance.

    The forward side (b) loads the return side (a), so the true loop gain is the return voltage
    with b driven and a loaded by a copy of b's impedance. Returns it with the two ratios that the
    injections measure.
    """
    s = 2j * np.pi * f
    za = 1 / (1 / 10e3 + s * 0.5e-12)
    zb = 1 / (1 / 50e3 + s * 0.3e-12)
    zc = 1 / (1 / 100e3 + s * 1e-12)
    forward = -1e-3 * zc * 2e-3
    true_gain = -forward * za * zb / (za + zb)

    # Series voltage of 1 V from a to b: a feeds b's load through the source
    vb = 1 / (1 - za * forward + za / zb)
    voltage_ratio = -(vb - 1) / vb

    # 1 A into b with the break closed: the part that flows on into a over the part into b
    node = 1 / (1 / za + 1 / zb - forward)
    into_b = node / zb
    current_ratio = (1 - into_b) / into_b
    return true_gain, voltage_ratio, current_ratio


def test_double_injection_removes_the_loading():
    true_gain, voltage_ratio, current_ratio = loaded_loop(F)
    gain = double_injection(voltage_ratio, current_ratio)
    assert np.max(np.abs(gain / true_gain - 1)) < 1e-9


def test_voltage_injection_alone_is_wrong_where_loading_matters():
    true_gain, voltage_ratio, _ = loaded_loop(F)
    assert np.max(np.abs(voltage_ratio / true_gain - 1)) > 0.1


def test_double_injection_with_a_swapped_sign_differs():
    true_gain, voltage_ratio, current_ratio = loaded_loop(F)
    assert np.max(np.abs(double_injection(voltage_ratio, -current_ratio) / true_gain - 1)) > 0.1


def test_double_injection_refuses_unequal_or_garbled_input():
    with pytest.raises(MeasureError):
        double_injection(np.ones(5), np.ones(4))
    with pytest.raises(MeasureError):
        double_injection(np.array([1.0, np.nan]), np.ones(2))


# Phase margin

def test_phase_margin_of_two_poles():
    # Second pole at the unity-gain frequency of the first: crossover near 0.786 of it, margin 51.8
    gain = two_pole(F, 1e4, 1e3, 1e7)
    crossover, margin = phase_margin(F, gain)
    expected = 1e7 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(expected / 1e7)), abs=0.3)


def test_phase_margin_tracks_the_second_pole():
    _, near = phase_margin(F, two_pole(F, 1e4, 1e3, 5e6))
    _, far = phase_margin(F, two_pole(F, 1e4, 1e3, 2e7))
    assert near < 45 < 60 < far


def test_phase_margin_refuses_positive_feedback():
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(F, -two_pole(F, 1e4, 1e3, 1e7))


def test_phase_margin_refuses_a_loop_without_crossing_or_gain():
    with pytest.raises(MeasureError, match="stays above"):
        phase_margin(F[:400], two_pole(F[:400], 1e4, 1e3, 1e7))
    with pytest.raises(MeasureError, match="not above unity"):
        phase_margin(F, two_pole(F, 0.5, 1e3, 1e7))


def test_phase_margin_refuses_garbled_input():
    gain = two_pole(F, 1e4, 1e3, 1e7)
    with pytest.raises(MeasureError):
        phase_margin(F[::-1], gain)
    broken = gain.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(F, broken)


# Settling

def first_order(t, start, tau, final):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


def test_settle_time_of_first_order_step():
    t = np.linspace(0, 17e-6, 20001)
    v = first_order(t, 1e-6, 2e-6, 2.5e-3)
    assert settle_time(t, v, 1e-6, 0.05, 2.5e-3) == pytest.approx(2e-6 * np.log(20), rel=0.01)
    assert settle_time(t, v, 1e-6, 0.10, 2.5e-3) == pytest.approx(2e-6 * np.log(10), rel=0.01)


def test_settle_time_takes_the_last_excursion_in_either_direction():
    t = np.linspace(0, 17e-6, 20001)
    base = first_order(t, 1e-6, 0.5e-6, 1.0)
    overshoot = base + 0.2 * np.exp(-((t - 6e-6) / 0.3e-6) ** 2)
    undershoot = base - 0.2 * np.exp(-((t - 4e-6) / 0.3e-6) ** 2)
    late = settle_time(t, overshoot, 1e-6, 0.05, 1.0)
    early = settle_time(t, undershoot, 1e-6, 0.05, 1.0)
    assert 5e-6 < late < 6e-6
    assert 3e-6 < early < 4e-6


def test_settle_time_refuses_a_record_that_ends_unsettled():
    t = np.linspace(0, 17e-6, 20001)
    with pytest.raises(MeasureError, match="ends outside"):
        settle_time(t, first_order(t, 1e-6, 20e-6, 1.0), 1e-6, 0.05, 1.0)
    cut = t <= 4e-6
    with pytest.raises(MeasureError, match="ends outside"):
        settle_time(t[cut], first_order(t[cut], 1e-6, 2e-6, 1.0), 1e-6, 0.05, 1.0)


def test_settle_time_refuses_a_waveform_that_never_started_or_garbled_input():
    t = np.linspace(0, 17e-6, 20001)
    v = first_order(t, 1e-6, 2e-6, 1.0)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), 1e-6, 0.05, 1.0)
    with pytest.raises(MeasureError):
        settle_time(t, v, 1e-6, 0.05, 0.0)
    garbled = v.copy()
    garbled[300] = np.inf
    with pytest.raises(MeasureError):
        settle_time(t, garbled, 1e-6, 0.05, 1.0)
