import json
from pathlib import Path

import numpy as np
import pytest

from benches import carrier, devices, noise, post, runner, system, tuning
from benches.runner import BenchError, resonance, spice_number
from intank.measure import PAIRS, MeasureError, dbm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BUILT = ROOT / "build" / "netlist" / "intank_core.spice"


# MOS devices of the netlist

def test_devices_of_the_schematic():
    found = {device.path: device for device in devices.mos_devices(BUILT)}
    hold = found["xip.xcore.xosc.xmhp"]
    assert hold.channel == "p" and hold.thin
    assert hold.nodes == {"d": "xip.gate", "g": "xip.xcore.xosc.hg", "s": "xip.gb", "b": "xip.gb"}
    assert found["xip.xcore.xcoarse.xs3"].nodes["d"] == "xip.xcore.xcoarse.n3"
    assert found["xip.xcore.xcoarse.xs3"].nodes["s"] == "0"
    assert [device.path for device in devices.oscillator(found.values())] == ["xip.xcore.xosc.xm1"]


def test_devices_of_a_flat_extraction():
    found = {device.path: device for device in devices.mos_devices(CASES / "core_flat.spice")}
    assert len(found) == 7
    assert found["xip.xcore.x2"].nodes["g"] == "xip.xcore.xosc_enb"
    assert found["xip.xcore.x3"].nodes == {"d": "xip.gate", "g": "en", "s": "xip.gb", "b": "xip.gb"}
    assert found["xip.xcore.x5"].nodes["s"] == "0"
    assert sorted(device.path for device in devices.oscillator(found.values())) == ["xip.xcore.x0", "xip.xcore.x1"]


def test_devices_fail_without_the_netlist(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        devices.mos_devices(tmp_path / "missing.spice")


def test_devices_fail_without_the_oscillator(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join(line for line in (CASES / "core_flat.spice").read_text().splitlines()
                                 if not line.startswith(("X0", "X1"))) + "\n")
    with pytest.raises(BenchError, match="no device runs"):
        devices.oscillator(devices.mos_devices(netlist))


def test_devices_fail_on_a_short_mos_line(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "core_flat.spice").read_text().replace("X6 xcoarse_n0 coarse0 vss vss", "X6 xcoarse_n0 coarse0 vss"))
    with pytest.raises(BenchError, match="needs 4 nodes"):
        devices.mos_devices(netlist)


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("0.5n", 0.5e-9), ("2e-09", 2e-9), ("10meg", 1e7), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_garble():
    with pytest.raises(BenchError):
        spice_number("n1")


# Start-up post

def write_record(folder, name, stop, rise=0.0):
    """An enable edge at 2 ns and a carrier that reaches its amplitude linearly over rise seconds."""
    t = np.linspace(0.0, stop, int(stop / 4e-12) + 1)
    en = np.clip((t - 2e-9) / 100e-12, 0, 1) * 1.08
    envelope = np.clip((t - 2e-9) / rise, 0, 1) if rise else (t > 2e-9) * 1.0
    wave = 0.3 * np.sin(2 * np.pi * 2.36e9 * t) * envelope
    np.savetxt(folder / f"startup_{name}.txt", np.column_stack([t, wave, t, en, t, wave]), fmt="% .10e")


@pytest.fixture
def startup_folder(tmp_path, monkeypatch):
    """The start-up post's run folder and slow_cold's settings, as signoff sets them."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    return tmp_path


def test_startup_post_fails_on_a_short_record(tmp_path, startup_folder):
    for name in ("high", "low"):
        write_record(tmp_path, name, 90e-9)
    with pytest.raises(MeasureError, match="shorter than the limit"):
        post.startup()


def test_startup_post_leaves_out_the_noise_start_of_a_tank_that_never_grows(tmp_path, startup_folder, capsys):
    f = np.linspace(1.8e9, 3.2e9, 141)
    susceptance = 2 * np.pi * (f - 2.4e9) * 4e-12
    for name in ("high", "low"):
        write_record(tmp_path, name, 110e-9)
        np.savetxt(tmp_path / f"startup_{name}_ac.txt", np.column_stack([f, np.full_like(f, 3e-3), f, susceptance]),
                   fmt="% .10e")
    for name in post.FINE_RECORDS:
        write_record(tmp_path, name, 110e-9)
    figures = post.startup()
    assert list(figures) == ["t90_ns", "t90_fine_ns"]
    assert "never grows" in capsys.readouterr().err


@pytest.mark.parametrize("slow", post.FINE_RECORDS)
def test_startup_post_takes_the_slower_fine_code(tmp_path, startup_folder, monkeypatch, slow):
    monkeypatch.setattr(post, "noise_start", lambda *args: growth(50.0, 5.0, 10.0, 10.0, 10.0))
    for name in ("high", "low"):
        write_record(tmp_path, name, 110e-9)
    for name in post.FINE_RECORDS:
        write_record(tmp_path, name, 150e-9, rise=80e-9 if name == slow else 20e-9)

    # The linear envelope crosses 90 % at 0.9 of its rise
    assert post.startup()["t90_fine_ns"] == pytest.approx(72.0, abs=1.0)


def test_startup_post_fails_without_a_fine_record(tmp_path, startup_folder, monkeypatch):
    monkeypatch.setattr(post, "noise_start", lambda *args: growth(50.0, 5.0, 10.0, 10.0, 10.0))
    for name in ("high", "low", post.FINE_RECORDS[0]):
        write_record(tmp_path, name, 110e-9)
    with pytest.raises(MeasureError, match="cannot read"):
        post.startup()


def test_startup_post_fails_without_its_noise_run(tmp_path, startup_folder):
    for name in ("high", "low"):
        write_record(tmp_path, name, 110e-9)
    with pytest.raises(MeasureError, match="cannot read"):
        post.startup()


def growth(t90_noise, tau, held, grow, ktc):
    return {"t90_noise_ns": t90_noise, "tau_ns": tau, "held_uv": held, "grow_uv": grow, "ktc_uv": ktc}


@pytest.mark.parametrize("slow, fast", [("high", "low"), ("low", "high")])
def test_startup_figures_of_the_worse_range(slow, fast):
    # The range slower from noise has the smaller tau, so tau comes from the other one
    settle = {slow: 40e-9, fast: 55e-9}
    start = {slow: growth(80.0, 9.0, 30.0, 20.0, 12.0), fast: growth(60.0, 11.0, 10.0, 15.0, 14.0)}
    assert post.startup_figures(settle, start) == pytest.approx(
        {"t90_ns": 55.0, "t90_noise_ns": 80.0, "tau_ns": 11.0, "noise_uv": 20.0, "ktc_uv": 12.0})


def test_startup_figures_without_growth_in_one_range():
    settle = {"high": 40e-9, "low": 55e-9}
    assert post.startup_figures(settle, {"high": growth(80.0, 9.0, 30.0, 20.0, 12.0)}) == pytest.approx(
        {"t90_ns": 55.0})


# Carrier figures

def carrier_run():
    """Vectors of a carrier run whose figures are known after 90 ns, with a weaker start before it."""
    t = np.arange(0.0, 150e-9 + 1e-15, 2e-12)
    phase = 2 * np.pi * 2.44e9 * t
    settled = t >= 90e-9
    swing = np.where(settled, 0.35, 0.1)
    out = swing * (np.sin(phase) + 10 ** (-40 / 20) * np.sin(2 * phase + 0.3) + 10 ** (-50 / 20) * np.sin(3 * phase + 1.0))
    values = {
        "out": out,
        "gate": 0.6 + np.where(settled, 0.5, 0.8) * np.sin(phase),
        "source": -0.1 * np.sin(phase),
        "drain": 1.2 - 0.3 * np.sin(phase),
        "gb": 0.6 + 1e-3 * np.sin(phase),
        "vdd": 1.2 + 2e-3 * np.sin(phase),
        "idd": -(3e-3 + 1e-3 * np.cos(phase)),
        "vref": np.full_like(t, 1.2),
        "iref": np.full_like(t, -100e-6),
        "vddl": np.full_like(t, 1.08),
        "iddl": np.full_like(t, -20e-6),
    }
    return t, values


def test_carrier_figures_from_vectors():
    t, values = carrier_run()
    figures = carrier.carrier(t, values, 100e-9, 150e-9)
    pdc = 1.2 * 3.0 + 1.2 * 0.1 + 1.08 * 0.02
    assert figures["f_ghz"] == pytest.approx(2.44, rel=1e-6)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.35), abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert figures["pdc_mw"] == pytest.approx(pdc, rel=1e-3)
    assert figures["pdc_parts_mw"] == pytest.approx({"vdd": 3.6, "vref": 0.12, "vddl": 0.0216}, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 10 ** (dbm(0.35) / 10) / pdc, rel=1e-3)
    assert figures["vgs_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vgd_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["vdd_wire_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["vdd_swing_mvpp"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gb_swing_mvpp"] == pytest.approx(2.0, rel=1e-3)


def carrier_figures(f_ghz, pout_dbm, wire_ma):
    return {"f_ghz": f_ghz, "pout_dbm": pout_dbm, "pdc_mw": 4.0 + pout_dbm, "hd2_dbc": -45.0 + pout_dbm,
            "hd3_dbc": -50.0 + pout_dbm, "vgs_peak_v": 1.0 + pout_dbm / 10, "vgd_peak_v": 1.2 + pout_dbm / 10,
            "efficiency_pct": 30.0 + pout_dbm, "vdd_wire_ma": wire_ma}


def carrier_result(high_wire=1.0, low_wire=1.0, low=2.4410, lower=2.4006, upper=2.4829):
    return {"high": carrier_figures(2.4402, 1.0, high_wire), "low": carrier_figures(low, -1.0, low_wire),
            "low_lower": carrier_figures(lower, -3.0, 0.5), "low_upper": carrier_figures(upper, -2.0, 0.5)}


@pytest.mark.parametrize("high_wire, low_wire", [(2.0, 1.5), (1.5, 2.0)])
def test_carrier_bench_figures_of_each_range(high_wire, low_wire):
    worst = {pair: ("high xip.a", 1.1) for pair in PAIRS}
    figures = carrier.figures(carrier_result(high_wire, low_wire), worst)
    assert figures == pytest.approx({
        "f_ghz": 2.4402, "pout_dbm": 1.0, "pdc_mw": 5.0, "hd2_dbc": -44.0, "hd3_dbc": -49.0, "vgs_peak_v": 1.1,
        "vgd_peak_v": 1.3, "pout_low_dbm": -1.0, "efficiency_low_pct": 29.0, "pout_low_lower_dbm": -3.0,
        "efficiency_low_lower_pct": 27.0, "pout_low_upper_dbm": -2.0, "efficiency_low_upper_pct": 28.0,
        "vdd_wire_ma": 2.0, **{f"stress_{pair}_v": 1.1 for pair in PAIRS}})


def test_carrier_bench_fails_on_a_low_range_off_target():
    with pytest.raises(BenchError, match="low range reached 2.4460"):
        carrier.figures(carrier_result(low=2.4460), {pair: ("high xip.a", 1.1) for pair in PAIRS})


@pytest.mark.parametrize("lower, upper", [(2.3975, 2.4829), (2.4006, 2.4862)])
def test_carrier_bench_fails_on_an_edge_run_outside_the_band(lower, upper):
    with pytest.raises(BenchError, match="outside the band"):
        carrier.figures(carrier_result(lower=lower, upper=upper), {pair: ("high xip.a", 1.1) for pair in PAIRS})


@pytest.mark.parametrize("name, inside, outside", [
    ("low_lower", {(9, 4): 2.4012e9, (9, 2): 2.4031e9}, {(9, 6): 2.3993e9}),
    ("low_upper", {(4, 20): 2.4829e9, (4, 22): 2.4807e9}, {(4, 18): 2.4841e9}),
])
def test_carrier_edge_pick_takes_the_code_inside_the_band_nearest_its_edge(name, inside, outside):
    goal, edge = carrier.GOALS[name], carrier.EDGES[name]
    nearest = min(inside, key=lambda code: abs(inside[code] - edge))
    for order in (list(inside.items()) + list(outside.items()), list(outside.items()) + list(inside.items())[::-1]):
        assert carrier.pick(dict(order), goal, edge) == nearest
    with pytest.raises(BenchError, match="inside the band"):
        carrier.pick(outside, goal, edge)


def test_carrier_pick_at_2g44_takes_the_nearest_code_either_side():
    for tried in ({(8, 10): 2.4385e9, (8, 9): 2.4409e9}, {(8, 9): 2.4409e9, (8, 10): 2.4385e9}):
        assert carrier.pick(tried, carrier.GOALS["low"]) == (8, 9)


def stress_table(model, judged):
    return {"model": model, **{pair: {"judged": judged + 0.01 * k} for k, pair in enumerate(PAIRS)}}


@pytest.mark.parametrize("worse, better", [("high", "low"), ("low", "high")])
def test_carrier_bench_stress_of_thin_oxide_devices_in_the_worse_range(worse, better):
    # The oscillator transistor and the thick-oxide device stand higher still and are left out
    tables = {
        worse: {"xip.m1": stress_table("sg13_lv_nmos", 2.0), "xip.hv": stress_table("sg13_hv_pmos", 3.0),
                "xip.switch": stress_table("sg13_lv_pmos", 1.2)},
        better: {"xip.m1": stress_table("sg13_lv_nmos", 2.5), "xip.switch": stress_table("sg13_lv_pmos", 1.1)},
    }
    worst = carrier.thin_oxide_stress(tables, {"xip.m1"})
    assert worst == {pair: (f"{worse} xip.switch", pytest.approx(1.2 + 0.01 * k)) for k, pair in enumerate(PAIRS)}


# Gate resonance

def parallel_tank(f, conductance, capacitance=2e-12, frequency=2.44e9):
    omega = 2 * np.pi * f
    inductance = 1 / ((2 * np.pi * frequency) ** 2 * capacitance)
    susceptance = omega * capacitance - 1 / (omega * inductance)
    return {"real": np.full_like(f, conductance), "imag": susceptance}


def test_resonance_of_a_parallel_tank():
    # The susceptance slope is 2C at resonance, so the tank grows with 2C / -G
    f = np.linspace(1.8e9, 3.2e9, 1401)
    frequency, conductance, tau = resonance(f, parallel_tank(f, -2e-3))
    assert frequency == pytest.approx(2.44e9, rel=1e-5)
    assert conductance == pytest.approx(-2e-3)
    assert tau == pytest.approx(2e-9, rel=1e-3)
    assert resonance(f, parallel_tank(f, 1e-3))[2] == np.inf


@pytest.mark.parametrize("sign, expected", [(1, 2.65e9), (-1, 2.05e9)])
def test_resonance_takes_the_crossing_of_least_conductance(sign, expected):
    f = np.linspace(1.8e9, 3.2e9, 1401)
    values = {"real": sign * (1e-3 - (f - 2.05e9) / 0.6e9 * 2e-3), "imag": np.sin(2 * np.pi * (f - 2.05e9) / 0.6e9)}
    frequency, conductance, _ = resonance(f, values)
    assert frequency == pytest.approx(expected, rel=1e-5)
    assert conductance == pytest.approx(-1e-3, rel=1e-3)


def test_resonance_fails_without_a_crossing():
    f = np.linspace(1.8e9, 3.2e9, 1401)
    with pytest.raises(BenchError, match="no resonance"):
        resonance(f, {"real": np.full_like(f, -1e-3), "imag": np.full_like(f, 1e-3)})


# System figures

def system_run(enable):
    t = np.arange(0.0, 120e-9 + 1e-15, 2e-12)
    settled = t >= 60e-9
    frequency = np.where(settled, 2.44e9, 2.30e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    out = np.where(settled, 0.3, 0.1) * np.sin(phase)
    en = np.clip((t - enable) / 100e-12, 0, 1) * 1.08
    return t, {"out": out, "en": en}


def test_system_figures_of_the_last_window():
    figures = system.figures(*system_run(30e-9), 1.08)
    assert figures["f_ghz"] == pytest.approx(2.44, rel=1e-5)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.3), abs=0.01)


@pytest.mark.parametrize("enable", [80e-9, 200e-9])
def test_system_figures_fail_when_en_rises_late_or_never(enable):
    with pytest.raises(BenchError, match="en did not rise"):
        system.figures(*system_run(enable), 1.08)


def test_system_deck_takes_the_tune_words():
    # Coarse 5 is 0101 and fine 19 is 10011
    text = system.tuned(system.DECK.read_text(), 5, 19)
    words = dict(line.split()[::2] for line in text.splitlines() if system.WORDS.match(line))
    assert words == {"arange": "logic_one", "acoarse3": "logic_zero", "acoarse2": "logic_one",
                     "acoarse1": "logic_zero", "acoarse0": "logic_one", "afine4": "logic_one",
                     "afine3": "logic_zero", "afine2": "logic_zero", "afine1": "logic_one", "afine0": "logic_one"}


def test_system_deck_without_a_tune_word_fails():
    text = "\n".join(line for line in system.DECK.read_text().splitlines() if not line.startswith("afine4 "))
    with pytest.raises(BenchError, match="9 range and tune words"):
        system.tuned(text, 5, 19)


# Tuning figures

def spans(name, edges):
    """Carriers of the runs of one range, from {coarse: (full fine, zero fine)}."""
    return {(name, coarse, fine): value for coarse, pair in edges.items() for fine, value in zip((31, 0), pair)}


def starting(names, conductance=-1e-3):
    """Admittance estimates of every code of the named ranges with the given conductance."""
    return {(tuning.RANGES[name], coarse, fine): (2.4e9, conductance) for name in names for coarse in range(16)
            for fine in (0, 31)}


def test_tuning_lowest_carrier_of_the_highest_coarse_code_that_oscillates():
    measured = spans("high", {coarse: (2.60e9 - 0.03e9 * coarse, 2.65e9 - 0.03e9 * coarse) for coarse in range(16)})
    measured[("high", 15, 31)] = None
    estimate = starting(["high"])
    estimate[(1, 14, 31)] = (2.2e9, 1e-4)
    assert tuning.lowest_carrier(estimate, measured, "high") == (pytest.approx(2.21e9), 13)


def test_tuning_lowest_carrier_names_the_code_to_run_next():
    measured = spans("high", {coarse: (2.60e9 - 0.03e9 * coarse, 2.65e9 - 0.03e9 * coarse) for coarse in range(10, 16)})
    measured[("high", 15, 31)] = None
    del measured[("high", 14, 31)]
    assert tuning.lowest_carrier(starting(["high"]), measured, "high") == (None, 14)


def test_tuning_band_closed_by_codes_beyond_its_ends():
    # Codes 2 to 5 reach the band, 1 lies above it at fine 31 and 6 below it at fine 0
    edges = {coarse: (2.56e9 - 0.04e9 * coarse, 2.63e9 - 0.04e9 * coarse) for coarse in range(16)}
    measured = {(name, coarse, fine): value for (name, coarse, fine), value in spans("high", edges).items()
                if 3 <= coarse <= 5}
    measured.update({("high", 0, 0): edges[0][1], ("high", 15, 31): edges[15][0]})
    assert tuning.missing_ends(measured, "high", [3, 4, 5]) == [(2, 31), (6, 0)]
    measured.update({("high", 2, 31): edges[2][0], ("high", 6, 0): edges[6][1]})
    assert tuning.missing_ends(measured, "high", [3, 4, 5]) == [(1, 31), (2, 0)]
    measured.update({("high", 1, 31): edges[1][0], ("high", 2, 0): edges[2][1]})
    assert tuning.missing_ends(measured, "high", [3, 4, 5]) == []


def test_tuning_steady_carrier_refuses_a_dying_segment():
    t = np.arange(0, tuning.SEGMENT, 4e-12)
    steady = {"out": 0.3 * np.sin(2 * np.pi * 2.44e9 * t), "gate": 0.5 * np.sin(2 * np.pi * 2.44e9 * t)}
    assert tuning.steady_carrier(t, steady) == pytest.approx(2.44e9, rel=1e-4)
    dying = {name: wave * np.exp(-t / 20e-9) for name, wave in steady.items()}
    assert tuning.steady_carrier(t, dying) is None


@pytest.mark.parametrize("reach", [("high", "low"), ("low", "high")])
def test_tuning_band_ends_that_both_ranges_reach(reach):
    wider, narrower = reach
    lowest = {wider: 2.20e9, narrower: 2.30e9}
    highest = {wider: 2.70e9, narrower: 2.60e9}
    assert tuning.band_ends(lowest, highest) == (2.30e9, 2.60e9)
    lowest[wider], lowest[narrower] = 2.30e9, 2.20e9
    assert tuning.band_ends(lowest, highest) == (2.30e9, 2.60e9)


def test_tuning_least_overlap_inside_the_band():
    # Codes 3 and 4 overlap by 4 MHz; 1 and 2 and 5 and 6 have gaps but lie outside the band
    edges = {coarse: (2.55e9 - 0.04e9 * coarse, 2.60e9 - 0.04e9 * coarse) for coarse in range(8)}
    edges[1] = (2.53e9, 2.58e9)
    edges[4] = (2.384e9, 2.434e9)
    edges[6] = (2.27e9, 2.32e9)
    measured = {**spans("high", edges), **spans("low", {0: (2.40e9, 2.45e9), 1: (2.40e9, 2.46e9)})}
    assert tuning.least_overlap(measured, "high") == pytest.approx(4e6)
    assert tuning.least_overlap(measured, "low") == pytest.approx(60e6)


def test_tuning_least_overlap_fails_outside_the_band():
    measured = spans("high", {0: (2.60e9, 2.65e9), 1: (2.56e9, 2.61e9), 3: (2.45e9, 2.50e9)})
    with pytest.raises(BenchError, match="no neighbouring coarse codes inside the band"):
        tuning.least_overlap(measured, "high")


# Carrier sensitivity to gb

def gb_run(frequency, gb):
    t = np.linspace(0, noise.GB_STOP, int(noise.GB_STOP / 4e-12) + 1)
    return t, {"out": 0.3 * np.sin(2 * np.pi * frequency * t), "gb": np.full_like(t, gb)}


def test_gb_sensitivity_from_two_runs():
    sensitivity, shift = noise.gb_sensitivity(gb_run(2.44e9, 0.580), gb_run(2.44e9 - 150e3, 0.5813))
    assert shift == pytest.approx(1.3e-3, rel=1e-6)
    assert sensitivity == pytest.approx(-150e3 / 1.3e-3, rel=0.02)


def test_gb_sensitivity_refuses_a_shift_too_small_to_read():
    with pytest.raises(BenchError, match="moved it by 0.010 mV"):
        noise.gb_sensitivity(gb_run(2.44e9, 0.580), gb_run(2.44e9, 0.58001))


# ngspice logs

def test_log_with_a_rescued_singular_matrix_passes():
    log = ("Warning: singular matrix:  check node xip.xcore.net_605\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert runner.log_failure(log) is None


def test_log_with_an_unrescued_singular_matrix_fails():
    log = ("Warning: singular matrix:  check node xip.xcore.net_605\n\n"
           "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    assert runner.log_failure(log) is not None
    assert runner.log_failure("Warning: singular matrix:  check node gate\n") is not None


# Carrier search

def test_carrier_code_scale_keeps_fine_near_its_middle():
    assert carrier.code_at(8 * 20 + 16, 20) == (8, 16)
    assert carrier.code_at(8 * 20 + 30, 20) == (9, 10)
    assert carrier.code_at(-5, 20) == (0, 0)
    assert carrier.code_at(15 * 20 + 40, 20) == (15, 31)


def test_carrier_search_steps_by_the_fine_step_then_by_the_secant():
    first = carrier.next_code({(8, 16): 2.4705e9}, 1.5e6, 20)
    assert first == (9, 16)
    second = carrier.next_code({(8, 16): 2.4705e9, (9, 16): 2.4305e9}, 1.5e6, 20)
    assert second == carrier.code_at(8 * 20 + 16 + 30.5e6 / 2e6, 20)


# Stepped and batched runs

def test_stepped_fixture_steps_each_tune_pin_at_the_segment_starts():
    text = runner.stepped_fixture([(0, 3, 0), (14e-9, 4, 31)])
    assert "Vcoarse2 coarse2_src 0 pwl(0 {0*vddl} 1.4e-08 {0*vddl} 1.41e-08 {1*vddl})" in text
    assert "Vcoarse0 coarse0_src 0 pwl(0 {1*vddl} 1.4e-08 {1*vddl} 1.41e-08 {0*vddl})" in text
    assert "Vfine4 fine4_src 0 pwl(0 {0*vddl} 1.4e-08 {0*vddl} 1.41e-08 {1*vddl})" in text


def test_stepped_fixture_without_a_tune_source_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    text = (runner.ROOT / "benches" / "fixture.spice").read_text()
    (tmp_path / "benches" / "fixture.spice").write_text(text.replace("Vfine3 fine3_src", "Vf3 fine3_src"))
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="0 Vfine3 sources"):
        runner.stepped_fixture([(0, 3, 0), (14e-9, 4, 31)])


def test_segments_give_the_first_code_its_lead():
    t = np.arange(0, 38.001e-9, 1e-9)
    parts = runner.segments(t, {"out": t}, 2, 14e-9, 10e-9)
    assert parts[0][0][0] == 0 and parts[0][0][-1] == pytest.approx(24e-9)
    assert parts[1][0][0] == pytest.approx(24e-9) and parts[1][0][-1] == pytest.approx(38e-9)


def test_batched_deck_alters_codes_and_parses_again_for_other_settings(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    where = runner.Corner("typical", 0.5, tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, 27.0)
    first = runner.admittance_job("a", 1, 3, 0)
    code = runner.admittance_job("b", 0, 5, 31)
    held = runner.admittance_job("c", 0, 5, 31)
    held.params.update(enable_at_start=0)
    text = runner.deck(first, where, [code, held])
    block = text.split("wrdata a.txt")[1].split("wrdata b.txt")[0]
    assert "alter vrange = 0" in block and "alter vcoarse2 = 1.2" in block and "alter vfine4 = 1.2" in block
    assert "reset" not in block
    block = text.split("wrdata b.txt")[1]
    assert "alterparam enable_at_start=0" in block and "reset" in block


def test_simulate_batches_only_jobs_that_share_their_analysis(monkeypatch, tmp_path):
    decks = []

    def run_deck(folder, name, text, names, outputs=None):
        decks.append(outputs or [name])
        return [(name, output) for output in outputs] if outputs else (name, name)

    monkeypatch.setattr(runner, "run_deck", run_deck)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    where = runner.Corner("typical", 0.5, tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, 27.0)
    jobs = [runner.admittance_job(f"ac{index}", 1, index, 0) for index in range(6)]
    jobs.insert(2, runner.carrier_job("tran", 1, 0, 0))
    results = runner.simulate(jobs, where)
    assert [result[1] for result in results] == [job.name for job in jobs]
    assert sorted(len(outputs) for outputs in decks) == [1, 2, 2, 2]


def test_carrier_search_aims_at_its_own_target():
    # A carrier above the lower edge's target asks for more capacitance, one below it for less
    assert carrier.next_code({(8, 16): 2.4105e9}, 1.5e6, 20, 2.40125e9) == (8, 22)
    assert carrier.next_code({(8, 16): 2.3925e9}, 1.5e6, 20, 2.40125e9) == (8, 10)


@pytest.mark.parametrize("name, tried, expected", [
    # fast_hot: 14/15 above the lower edge's window, 14/16 below it
    ("low_lower", {(14, 16): 2.3994e9, (14, 15): 2.4072e9}, (13, 31)),
    ("low_lower", {(14, 16): 2.3994e9, (14, 15): 2.4072e9, (13, 31): 2.4069e9}, (15, 0)),
    ("low_upper", {(10, 15): 2.4843e9, (10, 16): 2.4760e9}, (9, 31)),
    ("low_upper", {(10, 5): 2.4843e9, (10, 6): 2.4760e9}, (9, 24)),
])
def test_carrier_search_leaves_a_gap_of_the_fine_bank_for_the_next_coarse_code(name, tried, expected):
    assert carrier.across_gap(tried, carrier.GOALS[name], 18, 1.5e6) == expected


def test_carrier_search_takes_no_gap_where_a_code_lies_in_the_window():
    tried = {(14, 16): 2.3994e9, (14, 17): 2.3981e9}
    assert carrier.across_gap(tried, carrier.GOALS["low_lower"], 18, 1.5e6) is None


def test_carrier_search_goes_on_along_the_neighbouring_coarse_code():
    # fast_hot: 9/31 below the upper edge's window, then the fine step towards it on coarse 9
    tried = {(10, 15): 2.4843e9, (10, 16): 2.4757e9, (9, 31): 2.4732e9}
    assert carrier.across_gap(tried, carrier.GOALS["low_upper"], 16, 1.5e6) == (9, 25)

    # Coarse 9 closes on a gap of its own, and coarse 10 is closed, so coarse 8 is next
    tried.update({(9, 25): 2.4838e9, (9, 26): 2.4805e9})
    assert carrier.across_gap(tried, carrier.GOALS["low_upper"], 16, 1.5e6) == (8, 31)


def test_carrier_search_bounds_a_coarse_code_by_its_codes_on_both_sides_of_the_window():
    tried = {(10, 10): 2.491e9, (10, 13): 2.4864e9, (10, 14): 2.4849e9, (10, 16): 2.4757e9, (9, 20): 2.489e9}
    assert carrier.on_coarse(tried, 10, carrier.GOALS["low_upper"], 1.8e6) == (10, 15)
    tried[(10, 15)] = 2.4843e9
    assert carrier.on_coarse(tried, 10, carrier.GOALS["low_upper"], 1.8e6) is None
    assert carrier.on_coarse(tried, 11, carrier.GOALS["low_upper"], 1.8e6) is None


def test_carrier_search_reaches_the_upper_edge_where_its_secant_returns_to_a_tried_code(monkeypatch, tmp_path):
    # The first five carriers are those of a fast_hot run whose secant then chose 10/14 again
    recorded = {(7, 16): 2.5469e9, (10, 10): 2.491e9, (10, 16): 2.4757e9, (10, 13): 2.4864e9, (10, 14): 2.4849e9}

    def measured(coarse, fine):
        return recorded.get((coarse, fine), 2.5268e9 - 20e6 * (coarse - 9) - 1.5e6 * fine - 7.1e6 * (fine >= 16))

    monkeypatch.setattr(carrier, "start_codes", lambda where, goals: ({"low_upper": 7}, {"low_upper": 1.8e6},
                                                                       {"low_upper": 14}))
    monkeypatch.setattr(carrier, "simulate", lambda jobs, where: [
        (job.params["coarse_code"], job.params["fine_code"]) for job in jobs])
    monkeypatch.setattr(carrier, "carrier", lambda t, values, start, stop: {"f_ghz": measured(t, values) / 1e9})
    where = runner.Corner("fast_hot", 0.55, tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, 85.0)
    found = carrier.search(where, {"low_upper": carrier.GOALS["low_upper"]})
    tried = json.loads((tmp_path / "carrier_search.json").read_text())["low_upper"]
    assert list(tried)[:6] == ["7 16", "10 10", "10 16", "10 13", "10 14", "10 15"]
    assert found["low_upper"] == (9, 25)


def test_carrier_search_falls_back_to_the_fine_step_on_a_flat_secant():
    # Two codes a coarse and a fine step apart at nearly the same carrier (cross_ss_bcs)
    tried = {(7, 16): 2.5187e9, (9, 21): 2.45506e9, (10, 8): 2.45521e9}
    code = carrier.next_code(tried, 3.4e6, 18)
    assert code == carrier.code_at(carrier.code_index((9, 21), 18) + 15.06e6 / 3.4e6, 18, 9)


def test_tuning_highest_carrier_skips_top_codes_that_do_not_hold():
    measured = spans("low", {coarse: (2.60e9 - 0.03e9 * coarse, 2.65e9 - 0.03e9 * coarse) for coarse in range(16)})
    measured[("low", 0, 0)] = None
    assert tuning.highest_carrier(starting(["low"]), measured, "low") == (pytest.approx(2.62e9), 1)
    del measured[("low", 1, 0)]
    assert tuning.highest_carrier(starting(["low"]), measured, "low") == (None, 1)
