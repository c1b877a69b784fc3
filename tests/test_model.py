import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import jv

from benches import model_blocks
from benches.runner import BenchError
from intank import model
from intank.measure import sidebands as measured_sidebands
from intank.model import ModelError

CASES = Path(__file__).parent / "cases"


def complex_entry(values):
    values = np.asarray(values, dtype=complex)
    return {"re": values.real.tolist(), "im": values.imag.tolist()}


def synthetic(inductance=2e-9, capacitance=2e-12, resistance=500.0, coupling=0.3, source_ohm=5.0,
              drain_ohm=40.0, gm0=0.025, saturation=1.0, cgd=0.0, bank_bit0=0.0, gm_scale=(1.0, 1.0, 1.0),
              gm_phase=0.0, gate_swing=lambda amplitudes: np.zeros(amplitudes.size)):
    """Parameters of a tank with a known carrier.

    The gate is a parallel RLC that an ideal transformer of ratio k couples to the source, and
    the drain is a resistor, so vgs per unit channel current is k (1 - k) Z_rlc - Rs and the
    carrier is 1 / (2 pi sqrt(L C)) wherever Gm is real. Gm is gm0 (1 - a / saturation) at
    the phase gm_phase, scaled at each anchor by gm_scale. gate_swing gives the gate's own parts'
    admittance against amplitude.
    """
    frequencies = np.linspace(1.8e9, 3.4e9, 401)
    omega = 2 * np.pi * frequencies
    rlc = 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    zero = np.zeros_like(rlc)
    impedance = {
        "gate": {"gate": rlc, "source": coupling * rlc, "drain": zero},
        "source": {"gate": coupling * rlc, "source": coupling ** 2 * rlc + source_ohm, "drain": zero},
        "drain": {"gate": zero, "source": zero, "drain": zero + drain_ohm},
        "out": {"gate": zero, "source": zero, "drain": zero + drain_ohm / 2},
    }
    bank_frequencies = np.linspace(1.8e9, 3.4e9, 41)
    bank_omega = 2 * np.pi * bank_frequencies
    banks = {name: complex_entry(np.zeros(bank_frequencies.size)) for name in model.BANKS}
    for code in range(1, 2 ** model.COARSE_BITS, 2):
        banks[f"coarse_code{code}"] = complex_entry(1j * bank_omega * bank_bit0)
    banks["fixed"] = complex_entry(1j * bank_omega * capacitance)

    amplitudes = np.linspace(0.05, 0.8, 31)
    terms = {term: [complex_entry(np.zeros(amplitudes.size)) for _ in range(3)] for term in model.CHARGE_TERMS}
    terms["gd"] = [complex_entry(np.full(amplitudes.size, cgd)) for _ in range(3)]
    terms["dg"] = [complex_entry(np.full(amplitudes.size, cgd)) for _ in range(3)]
    terms["gm"] = [complex_entry(scale * gm0 * np.exp(1j * gm_phase) * (1 - amplitudes / saturation))
                   for scale in gm_scale]
    terms["gate_swing"] = [complex_entry(gate_swing(amplitudes)) for _ in range(3)]
    section = {
        "tank": {"frequencies_hz": frequencies.tolist(),
                 "impedance": {node: {port: complex_entry(values) for port, values in row.items()}
                               for node, row in impedance.items()},
                 "bank_frequencies_hz": bank_frequencies.tolist(), "banks": banks},
        "m1": {"anchors_hz": [2.2e9, 2.5e9, 2.8e9], "amplitudes_v": amplitudes.tolist(), "terms": terms},
    }
    return {"format": model.FORMAT, "corner": "typical", "vdd": 0.5, "temp": 27.0,
            "ranges": {"high": section, "low": copy.deepcopy(section)}}


# Carrier

def test_tank_frequency_of_lc():
    # 2 nH with 2.1 pF: 1 / (2 pi sqrt(4.2e-21)) = 2.4558 GHz
    assert model.tank_frequency(2e-9, 2.1e-12) == pytest.approx(2.45581e9, rel=1e-5)
    assert model.tank_frequency(2e-9, 4.2e-12) == pytest.approx(2.45581e9 / math.sqrt(2), rel=1e-5)


def test_carrier_of_synthetic_tank_and_its_amplitude():
    result = model.load(synthetic()).carrier("high", 0, 0)
    assert result.frequency_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12)), rel=1e-6)

    # Gm = 0.025 (1 - a) must meet 1 / (k (1 - k) R - Rs) = 1 / 100
    assert result.amplitude_v == pytest.approx(0.6, abs=1e-4)
    assert result.tank_frequency_hz == pytest.approx(result.frequency_hz, rel=1e-6)

    # The output row is Rd / 2 per unit channel current and the gate k R, so out is 20 / 150 of 0.6 V
    out = 20 / (0.3 * 500) * 0.6
    assert result.out_v == pytest.approx(out, rel=1e-4)
    assert result.pout_dbm == pytest.approx(10 * math.log10(out ** 2 / 100 / 1e-3), abs=1e-3)


def test_bank_bit_adds_its_capacitance():
    built = model.load(synthetic(bank_bit0=100e-15))
    assert built.carrier("high", 0, 0).frequency_hz == pytest.approx(
        model.tank_frequency(2e-9, 2e-12), rel=1e-6)
    with_bit = built.carrier("high", 1, 0)
    assert with_bit.frequency_hz == pytest.approx(model.tank_frequency(2e-9, 2.1e-12), rel=1e-6)
    assert with_bit.bank_f == pytest.approx(100e-15, rel=1e-6)


def test_bank_takes_each_code_as_measured():
    # Fine 1 and 2 hold 40 and 80 fF alone but 100 fF together, so fine 3 must read 100 fF, not 120
    data = synthetic()
    omega = 2 * np.pi * np.array(data["ranges"]["high"]["tank"]["bank_frequencies_hz"])
    for code, capacitance in ((1, 40e-15), (2, 80e-15), (3, 100e-15)):
        data["ranges"]["high"]["tank"]["banks"][f"fine_code{code}"] = complex_entry(1j * omega * capacitance)
    result = model.load(data).carrier("high", 0, 3)
    assert result.bank_f == pytest.approx(100e-15, rel=1e-6)
    assert result.frequency_hz == pytest.approx(model.tank_frequency(2e-9, 2.1e-12), rel=1e-6)


def test_gate_swing_adds_only_its_rise_over_the_smallest_amplitude():
    # A constant 1 mS is the network's own small-signal part and must move nothing. A loss rising
    # by 2 mS/V from the table's 0.05 V lowers R to 500 / (1 + 500 g (a - 0.05)), so the amplitude
    # solves 0.025 (1 - a) (0.21 R - 5) = 1.
    plain = model.load(synthetic()).carrier("high", 0, 0)
    constant = model.load(synthetic(gate_swing=lambda a: np.full(a.size, 1e-3 + 0j))).carrier("high", 0, 0)
    assert constant.amplitude_v == pytest.approx(plain.amplitude_v, abs=1e-6)
    rising = model.load(synthetic(gate_swing=lambda a: 2e-3 * (a - 0.05) + 0j)).carrier("high", 0, 0)

    def loop(a):
        return 0.025 * (1 - a) * (0.21 * 500 / (1 + 500 * 2e-3 * (a - 0.05)) - 5) - 1

    expected = brentq(loop, 0.05, 0.6)
    assert expected < plain.amplitude_v - 0.1
    assert rising.amplitude_v == pytest.approx(expected, abs=1e-4)
    assert rising.frequency_hz == pytest.approx(plain.frequency_hz, rel=1e-6)


def test_gm_goes_through_the_anchors_in_frequency():
    # Gm of 20, 25 and 30 mS at 2.2, 2.5 and 2.8 GHz is 25 mS (1 + (f - 2.5 GHz) / 1.5 GHz) at f0,
    # and Gm (1 - a) must meet the 1 / 100 that the loop needs
    built = model.load(synthetic(gm_scale=(0.8, 1.0, 1.2)))
    result = built.carrier("high", 0, 0)
    f0 = model.tank_frequency(2e-9, 2e-12)
    gm = 0.025 * (1 + (f0 - 2.5e9) / 1.5e9)
    assert result.frequency_hz == pytest.approx(f0, rel=1e-6)
    assert result.amplitude_v == pytest.approx(1 - 0.01 / gm, abs=1e-4)
    assert result.gm_s.real == pytest.approx(gm * (1 - result.amplitude_v), rel=1e-4)


def test_gm_phase_moves_the_carrier():
    # The loop is (k (1 - k) Z_rlc - Rs) Gm = (100 - 5 j y) / (1 + j y) Gm with y = Q (f/f0 - f0/f)
    # and Q = R / (w0 L) = 15.8, so a Gm leading by atan(y / 20) + atan(y) puts the carrier at y,
    # 5.3 degrees for 7 MHz above f0
    f0 = model.tank_frequency(2e-9, 2e-12)
    frequency = f0 + 7e6
    y = 500 / (2 * math.pi * f0 * 2e-9) * (frequency / f0 - f0 / frequency)
    phase = math.atan(y / 20) + math.atan(y)
    assert math.degrees(phase) == pytest.approx(5.3, abs=0.05)
    result = model.load(synthetic(gm_phase=phase)).carrier("high", 0, 0)
    assert result.frequency_hz == pytest.approx(frequency, rel=1e-6)
    assert result.amplitude_v == pytest.approx(1 - abs(1 + 1j * y) / (0.025 * abs(100 - 5j * y)), abs=1e-4)


def test_miller_share_with_both_signs():
    # Cgs 300 fF at vs/vg 0.3, Cgd 200 fF, Cgb 25 fF
    assert model.m1_share(300e-15, 200e-15, 25e-15, 0.3, -0.7) == pytest.approx(575e-15, rel=1e-9)
    assert model.m1_share(300e-15, 200e-15, 25e-15, 0.3, 0.7) == pytest.approx(295e-15, rel=1e-9)
    assert model.m1_share(300e-15, 200e-15, 25e-15, 0.3 + 0.1j, -0.7 - 0.2j) == pytest.approx(575e-15, rel=1e-9)


def test_miller_capacitance_in_the_loop():
    # The drain runs near -Rd / (k R) = -40 / 150 of the gate, so 100 fF of Cgd weighs about 1.27
    # times; Cgd's own current loads the gate a little and moves the ratio by 4%
    built = model.load(synthetic(cgd=100e-15))
    result = built.carrier("high", 0, 0)
    assert result.drain_ratio.real == pytest.approx(-40 / 150, rel=0.05)
    assert result.m1_share_f == pytest.approx(100e-15 * (1 - result.drain_ratio.real), rel=1e-9)
    assert result.m1_share_f == pytest.approx(127e-15, rel=0.02)
    assert result.frequency_hz == pytest.approx(model.tank_frequency(2e-9, 2e-12 + result.m1_share_f), rel=2e-4)
    assert result.frequency_hz < model.tank_frequency(2e-9, 2.1e-12)


def test_transient_carrier_against_second_order_gear():
    # LC tank integrated by second-order gear at a fixed step, started on its exact solution
    frequency, step = 2.44e9, 4e-12
    inductance = 2e-9
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    system = np.array([[0, -1 / capacitance], [1 / inductance, 0]])
    update = np.linalg.inv(3 * np.eye(2) - 2 * step * system)
    omega = 2 * math.pi * frequency
    states = [np.array([math.cos(omega * k * step), math.sin(omega * k * step) * omega * capacitance])
              for k in range(2)]
    for _ in range(40000):
        states.append(update @ (4 * states[-1] - states[-2]))
    voltage = np.array([state[0] for state in states])
    rising = np.flatnonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))
    times = (rising - voltage[rising] / (voltage[rising + 1] - voltage[rising])) * step
    simulated = (times.size - 1) / (times[-1] - times[0])

    predicted = model.transient_carrier(frequency, step)
    assert frequency - predicted == pytest.approx(3.07e6, rel=0.02)
    assert simulated == pytest.approx(predicted, abs=0.05 * (frequency - predicted))
    assert model.transient_carrier(frequency, 0) == frequency


def test_worst_error_in_both_orders():
    assert model.largest_error({"a": 2403e6, "b": 2396e6}, {"a": 2400e6, "b": 2400e6}) == ("b", -4e6)
    assert model.largest_error({"b": 2396e6, "a": 2403e6}, {"b": 2400e6, "a": 2400e6}) == ("b", -4e6)
    assert model.largest_error({"a": 2396e6, "b": 2403e6}, {"a": 2400e6, "b": 2400e6}) == ("a", -4e6)
    with pytest.raises(ModelError, match="same, non-empty set"):
        model.largest_error({"a": 1e9}, {"b": 1e9})


# Supply spur

def tone(beta, am_index, carrier=2.44e9, offset=2e6):
    t = np.arange(int(2.02 / offset * carrier * 16)) / (carrier * 16)
    return t, (1 + am_index * np.cos(2 * np.pi * offset * t)) * np.cos(
        2 * np.pi * carrier * t + beta * np.sin(2 * np.pi * offset * t))


def test_fm_sidebands_against_bessel():
    lower, upper = model.sidebands(0.05, 0.0)
    assert lower == pytest.approx(upper)
    assert upper == pytest.approx(20 * math.log10(jv(1, 0.05) / jv(0, 0.05)), abs=1e-9)
    assert upper == pytest.approx(20 * math.log10(0.025), abs=0.01)


def test_am_sidebands():
    lower, upper = model.sidebands(0.0, 0.02)
    assert lower == pytest.approx(upper)
    assert upper == pytest.approx(20 * math.log10(0.01), abs=1e-9)


@pytest.mark.parametrize("beta", [0.05, -0.05])
def test_fm_and_am_together_against_synthesis(beta):
    am_index = 0.03
    lower, upper = model.sidebands(beta, am_index)
    measured_lower, measured_upper = measured_sidebands(*tone(beta, am_index), 2.44e9, 2e6)
    assert lower == pytest.approx(measured_lower, abs=0.05)
    assert upper == pytest.approx(measured_upper, abs=0.05)

    # FM and AM add on the side where their signs agree: (0.05 + 0.03) / 2 against (0.05 - 0.03) / 2
    larger, smaller = (upper, lower) if beta > 0 else (lower, upper)
    assert larger == pytest.approx(20 * math.log10(0.04), abs=0.05)
    assert smaller == pytest.approx(20 * math.log10(0.01), abs=0.1)


def test_supply_spur_of_typical_pushing_run():
    record = json.loads((CASES / "model_pushing_typical.json").read_text())
    spur = model.supply_spur(record, 0.01)

    # Up slope -12.66 MHz/V is the larger; the amplitude grows 2.584 %/V; 1 mV at 2 MHz
    assert spur["pushing_hz_per_v"] == pytest.approx(-12.658e6, rel=1e-3)
    assert spur["am_per_v"] == pytest.approx(2.5836, rel=1e-3)
    assert spur["beta"] == pytest.approx(-6.329e-3, rel=1e-3)
    assert spur["lower_dbc"] == pytest.approx(20 * math.log10((6.329e-3 + 2.5836e-3) / 2), abs=0.02)
    assert spur["upper_dbc"] == pytest.approx(20 * math.log10((6.329e-3 - 2.5836e-3) / 2), abs=0.02)
    assert spur["spur_dbc"] == spur["lower_dbc"]


# Each record has slopes of -4.5 and -6.5 MHz/V and amplitude gains of 2 and 3 /V, the larger on
# the side that its name gives, so a gain taken from one side alone is wrong in at least one record
PUSHING_ORDERS = ["down_larger", "up_larger", "frequency_down_amplitude_up", "frequency_up_amplitude_down"]


@pytest.mark.parametrize("name", PUSHING_ORDERS)
def test_supply_gains_keep_the_larger_slope_of_either_step(name):
    record = json.loads((CASES / "model_pushing_orders.json").read_text())[name]
    frequency_gain, amplitude_gain = model.supply_gains(record, 0.01)
    assert frequency_gain == pytest.approx(-6.5e6, rel=1e-6)
    assert amplitude_gain == pytest.approx(3.0, rel=1e-6)


def test_supply_spur_of_a_record_whose_down_step_dominates():
    record = json.loads((CASES / "model_pushing_orders.json").read_text())["down_larger"]
    spur = model.supply_spur(record, 0.01)

    # beta = 6.5 MHz/V x 1 mV / 2 MHz and m = 3 /V x 1 mV, adding on the lower side
    assert spur["beta"] == pytest.approx(-3.25e-3, rel=1e-6)
    assert spur["am_index"] == pytest.approx(3e-3, rel=1e-6)
    assert spur["lower_dbc"] == pytest.approx(20 * math.log10((3.25e-3 + 3e-3) / 2), abs=0.01)
    assert spur["spur_dbc"] == spur["lower_dbc"]


# Phase noise

def test_phase_noise_against_leeson():
    # F = 1, G = 1 mS, 0.5 V: Ps = 125 uW, 2kT/Ps (f0 / (2 Q df))^2 at Q = 10 and 1 MHz
    k_t = model.BOLTZMANN * 300
    estimate = model.phase_noise(4 * k_t * 1e-3, 0.5, 1e-3, 10, 2.44e9, 1e6, temperature=300)
    assert estimate["noise_factor"] == pytest.approx(1)
    assert estimate["tank_power_w"] == pytest.approx(125e-6)
    assert estimate["dbc_hz"] == pytest.approx(10 * math.log10(2 * k_t / 125e-6 * (2.44e9 / 2e7) ** 2), abs=1e-6)
    assert estimate["dbc_hz"] == pytest.approx(-120.06, abs=0.01)
    doubled = model.phase_noise(8 * k_t * 1e-3, 0.5, 1e-3, 10, 2.44e9, 1e6, temperature=300)
    assert doubled["dbc_hz"] - estimate["dbc_hz"] == pytest.approx(10 * math.log10(2), abs=1e-9)


# Block-run extraction

def test_fm_noise_against_a_tone():
    # A tone of the noise's rms in 1 Hz moves the carrier by K sqrt(2 v^2) at its peak
    density, sensitivity, offset = 4e-16, 120e6, 1e6
    beta = sensitivity * math.sqrt(2 * density) / offset
    assert model.fm_noise(density, sensitivity, offset) == pytest.approx(model.sidebands(beta, 0.0)[1], abs=1e-3)
    assert model.fm_noise(density, -sensitivity, offset) == model.fm_noise(density, sensitivity, offset)
    assert model.fm_noise(density, sensitivity, 2 * offset) == pytest.approx(
        model.fm_noise(density, sensitivity, offset) - 20 * math.log10(2))


def test_fm_noise_rejects_bad_input():
    with pytest.raises(ModelError, match="zero"):
        model.fm_noise(1e-16, 0.0, 1e6)
    with pytest.raises(ModelError):
        model.fm_noise(-1e-16, 1e8, 1e6)


def test_noise_sum():
    assert model.noise_sum([-123.0, -123.0]) == pytest.approx(-123.0 + 10 * math.log10(2))
    assert model.noise_sum([-120.0, -160.0]) == pytest.approx(-120.0, abs=1e-3)
    with pytest.raises(ModelError):
        model.noise_sum([])


def test_capacitance_of_a_pumped_capacitor():
    # cgs = C0 (1 + k cos 2wt) under a sine vgs has the fundamental C0 (1 + k/2)
    frequency = 2.4e9
    omega = 2 * math.pi * frequency
    t = np.linspace(0, 12 / frequency, 12 * 400 + 1)
    gate = 0.5 + 0.4 * np.sin(omega * t)
    source, drain = 0.3 * (gate - 0.5), 0.5 - 0.7 * (gate - 0.5)
    values = {name: np.zeros_like(t) for name in model_blocks.OPERATING}
    values["cgs"] = 300e-15 * (1 + 0.2 * np.cos(2 * omega * t))
    values["ids"] = 0.03 * (gate - source)
    values.update(gate=gate, source=source, drain=drain)
    values["gate_current"] = values["cgs"] * 0.7 * 0.4 * omega * np.cos(omega * t)
    values["own_current"] = 1e-3 * (gate - 0.5) + 50e-15 * 0.4 * omega * np.cos(omega * t)

    row = model_blocks.fundamental_terms(t, values, frequency, [2 / frequency])[0]
    assert row["amplitude"] == pytest.approx(0.4, rel=1e-6)
    assert row["gs"].real == pytest.approx(330e-15, rel=1e-4)
    assert abs(row["gd"]) < 1e-20
    assert row["gm"] == pytest.approx(0.03, rel=1e-6)
    assert row["gate_swing"].real == pytest.approx(1e-3, rel=1e-4)
    assert row["gate_swing"].imag == pytest.approx(omega * 50e-15, rel=1e-4)
    assert row["gate_current_error"] < 1e-4


def ramped_gate(frequency, envelope, t):
    """A gate sine under an envelope and its exact slope."""
    omega = 2 * math.pi * frequency
    amplitude = envelope(t)
    rate = np.gradient(amplitude, t)
    gate = 0.5 + amplitude * np.sin(omega * t)
    slope = rate * np.sin(omega * t) + amplitude * omega * np.cos(omega * t)
    return gate, slope


def test_capacitance_on_a_ramp_has_no_loss():
    # A 200 fF cgb under a sine rising by 25 mV/ns from 40 mV: dividing its current by jw V would
    # read -C a' / (a w), about -5 fF, as the imaginary part
    frequency = 2.4e9
    t = np.linspace(0, 8e-9, 8000 * 2 + 1)
    gate, slope = ramped_gate(frequency, lambda t: 0.04 + 25e6 * t, t)
    values = {name: np.zeros_like(t) for name in model_blocks.OPERATING}
    values["cgb"] = np.full_like(t, 200e-15)
    source, drain = 0.3 * (gate - 0.5), 0.5 - 0.7 * (gate - 0.5)
    values["ids"] = 0.03 * (gate - source)
    values.update(gate=gate, source=source, drain=drain, gate_current=200e-15 * slope, own_current=300e-15 * slope)

    row = model_blocks.fundamental_terms(t, values, frequency, [2e-9])[0]
    assert row["amplitude"] == pytest.approx(0.04 + 25e6 * (2e-9 + 1.25e-9), rel=1e-2)
    assert row["gb"].real == pytest.approx(200e-15, rel=1e-4)
    assert abs(row["gb"].imag) < 0.01e-15
    assert row["gate_swing"].imag == pytest.approx(2 * math.pi * frequency * 300e-15, rel=1e-4)
    assert abs(row["gate_swing"].real) < 1e-8
    assert row["gm"] == pytest.approx(0.03, rel=1e-4)
    assert row["gate_current_error"] < 1e-3


def drive_envelope(text):
    expression = text.split(" V = ", 1)[1].split("*sin(", 1)[0]
    return lambda time: eval(expression, {"max": max, "time": time})


def test_drive_holds_rises_and_falls_at_one_rate():
    line, capacitor = model_blocks.drive_source(2.4e9, 0.01, 0.44)
    assert capacitor.startswith("Cdrive drive xip.gate")
    envelope = drive_envelope(line)
    start = model_blocks.SETTLE + model_blocks.HOLD
    peak = start + model_blocks.RAMP
    assert envelope(0.0) == pytest.approx(0.01)
    assert envelope(start) == pytest.approx(0.01)
    assert envelope(peak) == pytest.approx(0.44)
    assert envelope(peak + model_blocks.RAMP) == pytest.approx(0.01)
    quarter = model_blocks.RAMP / 4
    assert envelope(peak - quarter) == pytest.approx(envelope(peak + quarter))
    assert "2.4e+09*time" in line


def test_each_anchor_runs_from_rest(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt dcopa vdd vss\n.ends\n")
    where = model_blocks.Corner("typical", 0.5, tmp_path / "header.spice", netlist, tmp_path, 27.0)
    anchors = {"high": (2.2e9, 2.5e9, 2.8e9), "low": (2.25e9, 2.45e9, 2.65e9)}
    jobs = model_blocks.driven_jobs(where, anchors)
    stop = model_blocks.SETTLE + model_blocks.HOLD + 2 * model_blocks.RAMP
    assert [job.name for job in jobs] == [f"model_drive_{name}_{k}" for name in ("high", "low") for k in range(3)]
    for job, frequency in zip(jobs, anchors["high"] + anchors["low"]):
        assert job.params["enable_at_start"] == 1
        assert job.analysis == [f"tran 4p {stop:g} 0 4p"]
        assert f"{frequency:.9g}*time" in job.extra[0]
        assert job.vectors["own_current"] == "i(v.xip.xcore.xosc.vown)"


def test_gate_devices_copied_on_followers():
    lines = ["XM1 drain gate source vss sg13_lv_nmos w=500u l=0.13u ng=200",
             "XMH gate enb gb vss sg13_lv_nmos w=120u l=0.13u ng=24",
             "XMHP gate hg gb gb sg13_lv_pmos w=80u l=0.13u ng=16",
             "XMIN enb en floor vss sg13_lv_nmos w=8u l=0.13u ng=2",
             "C1 gate vss 10f"]
    copy = model_blocks.own_copy(lines, lines[0])
    assert copy[:2] == ["Eown_gate own_drive 0 gate 0 1", "Vown own_drive own_gate 0"]
    assert sorted(line for line in copy if line.startswith("Eown_") and line != copy[0]) == [
        f"Eown_{net} own_{net} 0 {net} 0 1" for net in ("enb", "gb", "hg", "vss")]
    assert [line for line in copy if line.startswith("xown_")] == [
        "xown_XMH own_gate own_enb own_gb own_vss sg13_lv_nmos w=120u l=0.13u ng=24",
        "xown_XMHP own_gate own_hg own_gb own_gb sg13_lv_pmos w=80u l=0.13u ng=16"]
    with pytest.raises(BenchError, match="nothing to copy"):
        model_blocks.own_copy(lines[:1] + lines[3:], lines[0])


def test_tables_take_the_rise_and_the_fall_alike():
    # Gm reads 5% high on the rise and 5% low on the fall, as the bias lags the ramp both ways
    anchors = (2.2e9, 2.5e9, 2.8e9)
    start = model_blocks.SETTLE + model_blocks.HOLD
    peak = start + model_blocks.RAMP
    stop = peak + model_blocks.RAMP
    line = model_blocks.drive_source(2.4e9, 0.02, 0.4)[0]
    envelope = np.vectorize(drive_envelope(line))
    runs = []
    for frequency in anchors:
        t = np.linspace(0, stop, int(stop / 2e-12) + 1)
        gate, slope = ramped_gate(frequency, envelope, t)
        lag = np.where(t < start, 0.0, np.where(t < peak, 0.05, -0.05))
        values = {name: np.zeros_like(t) for name in model_blocks.OPERATING}
        values["cgb"] = np.full_like(t, 100e-15)
        source, drain = 0.3 * (gate - 0.5), 0.5 - 0.7 * (gate - 0.5)
        values["ids"] = 0.03 * (1 + lag) * (gate - source)
        values.update(gate=gate, source=source, drain=drain, gate_current=100e-15 * slope,
                      own_current=100e-15 * slope)
        runs.append((t, values))

    tables = model_blocks.transistor_tables(runs, anchors)
    amplitudes = np.array(tables["amplitudes_v"])
    middle = (amplitudes > 0.1) & (amplitudes < 0.3)
    for table in tables["terms"]["gm"]:
        gm = np.array(table["re"])[middle]
        assert np.max(np.abs(gm / 0.03 - 1)) < 0.01
    for table in tables["terms"]["gb"]:
        assert np.max(np.abs(np.array(table["im"]))) < 0.01e-15


def test_swing_table_averages_the_ramps_without_ringing():
    # A loss of 1 mS at rest that climbs as exp((a - 1) / 0.05), read 0.2 mS high on the rise and
    # 0.2 mS low on the fall: the table must give the climb itself at every grid point
    def loss(amplitude):
        return 1e-3 + 40e-3 * np.exp((amplitude - 1.0) / 0.05)

    up = np.linspace(0.02, 1.06, 140)
    rise = [{"amplitude": a, "gate_swing": loss(a) + 0.2e-3 + 1j * 5e-3} for a in up]
    fall = [{"amplitude": a, "gate_swing": loss(a) - 0.2e-3 + 1j * 5e-3} for a in up[::-1]]
    grid = np.linspace(0.02, 1.06, 48)
    table = model_blocks.swing_table(rise, fall, grid)
    assert np.allclose(table["re"], loss(grid), rtol=0.02, atol=1e-6)
    assert np.allclose(table["im"], 5e-3)


def carrier_run(amplitude, stop=60e-9):
    t = np.linspace(0, stop, int(stop / 2e-12) + 1)
    wave = amplitude(t) * np.sin(2 * np.pi * model.tank_frequency(2e-9, 2e-12) * t)
    return t, {"gate": 0.5 + wave, "out": 0.3 * wave}


def test_settled_and_growing_transients_against_the_model():
    built = model.load(synthetic())
    # The model is taken to the synthetic run's own step, about 2 ps
    step = np.diff(carrier_run(lambda t: 0 * t)[0])[0]
    expected = model.transient_carrier(model.tank_frequency(2e-9, 2e-12), step)

    settled = model_blocks.compare(built, "high", 0, 0, *carrier_run(lambda t: 0.6 + 0 * t), 60e-9)
    assert settled["settled"] is True and settled["model_starts"] is True
    json.dumps(settled)
    assert settled["window_ns"] == pytest.approx([35, 60], abs=0.01)
    assert settled["gate_v"] == pytest.approx(0.6, rel=1e-3)
    assert settled["model_hz"] == pytest.approx(expected, rel=1e-9)
    assert settled["step_ps"] == pytest.approx(step * 1e12, rel=1e-9)
    assert settled["transient_hz"] == pytest.approx(model.tank_frequency(2e-9, 2e-12), rel=1e-5)
    assert settled["transient_dbm"] == pytest.approx(10 * math.log10(0.18 ** 2 / 100 / 1e-3), abs=0.01)
    assert settled["model_dbm"] == built.carrier("high", 0, 0).pout_dbm

    # Growing by e in 20 ns, the run is 3.5 times larger at the end of its window than at the start
    growing = model_blocks.compare(built, "high", 0, 0, *carrier_run(lambda t: 1e-3 * np.exp(t / 20e-9)), 60e-9)
    assert not growing["settled"]
    assert growing["model_hz"] == pytest.approx(expected, rel=1e-9)
    assert growing["transient_dbm"] is None


def test_dying_kick_holds_no_carrier():
    # Falling by e in 20 ns: not compared where its own bench found no steady carrier, and held to
    # the model at its own amplitude where it did; a growing run is compared either way
    built = model.load(synthetic())
    dying = carrier_run(lambda t: 0.05 * np.exp(-t / 20e-9))
    row = model_blocks.compare(built, "high", 0, 0, *dying, 60e-9, unsteady=True)
    assert row["dying"] and row["transient_hz"] is None and row["settled"] is None
    assert row["small_signal_gain"] == pytest.approx(built.carrier("high", 0, 0).small_signal_gain)
    assert model_blocks.compare(built, "high", 0, 0, *dying, 60e-9)["transient_hz"] is not None
    growing = carrier_run(lambda t: 1e-3 * np.exp(t / 20e-9))
    assert model_blocks.compare(built, "high", 0, 0, *growing, 60e-9, unsteady=True)["transient_hz"] is not None


def test_run_that_settles_inside_its_window_is_read_from_there():
    built = model.load(synthetic())

    # Grown to its final amplitude at 45 ns, 15 ns before the end
    row = model_blocks.compare(built, "high", 0, 0, *carrier_run(lambda t: 0.6 * np.minimum(t / 45e-9, 1)), 60e-9)
    assert row["settled"]
    assert 44 < row["window_ns"][0] < 46
    assert row["gate_v"] == pytest.approx(0.6, rel=1e-3)


def test_steady_drift_that_the_whole_window_would_refuse_stays_unsettled():
    built = model.load(synthetic())

    # 7% over the last 25 ns and 2.6% over the last 10 ns
    row = model_blocks.compare(built, "high", 0, 0, *carrier_run(lambda t: 0.5 * (1 + 0.003e9 * t)), 60e-9)
    assert not row["settled"]


def test_unsettled_runs_run_again_longer(tmp_path, monkeypatch):
    built = model.load(synthetic())
    stops = []

    # Settles at 80 ns: unsettled at 60 ns, settled at 100 ns
    def simulate(jobs, where):
        found = []
        for job in jobs:
            stop = float(job.analysis[0].split()[2])
            stops.append(stop)
            found.append(carrier_run(lambda t: 0.6 * np.minimum(t / 80e-9, 1), stop))
        return found

    monkeypatch.setattr(model_blocks, "simulate", simulate)
    where = model_blocks.Corner("typical", 0.5, tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, 27.0)
    given = {("high", 0, 0): carrier_run(lambda t: 0.6 + 0 * t)}
    rows = model_blocks.compared(where, built, given, [("high", 0, 0), ("high", 1, 16)], 60e-9, "check")
    assert stops == pytest.approx([60e-9, 100e-9])
    assert rows[("high", 0, 0)]["source"] == "given" and rows[("high", 0, 0)]["stop_ns"] == 60
    assert rows[("high", 1, 16)]["source"] == "own" and rows[("high", 1, 16)]["stop_ns"] == pytest.approx(100)
    assert rows[("high", 1, 16)]["settled"]


def test_power_difference_keeps_its_sign(tmp_path):
    where = model_blocks.Corner("typical", 0.5, tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, 27.0)

    def row(error_hz, model_dbm, transient_dbm, settled=True):
        return {"transient_hz": 2.4e9, "model_hz": 2.4e9 + error_hz, "settled": settled, "model_dbm": model_dbm,
                "transient_dbm": transient_dbm, "stop_ns": 60.0}

    rows = {("high", 0, 0): row(1e6, 0.5, 0.2), ("high", 1, 0): row(-3e6, 0.0, 0.9),
            ("low", 0, 0): row(2e6, -9.0, -9.6), ("low", 1, 0): row(0.0, -20.0, None, settled=False)}
    found = model_blocks.figures(rows, where, "check")
    assert found["model_error_mhz"] == pytest.approx(3.0)
    assert found["model_pout_high_db"] == pytest.approx(-0.9)
    assert found["model_pout_low_db"] == pytest.approx(0.6)
    assert "model_pout_high_band_db" not in found

    rows[("high", 1, 0)]["transient_hz"] = 2.5e9
    found = model_blocks.figures(rows, where, "check", band=(2.40e9, 2.4835e9))
    assert found["model_pout_high_db"] == pytest.approx(-0.9)
    assert found["model_pout_high_band_db"] == pytest.approx(0.3)
    assert found["model_pout_low_band_db"] == pytest.approx(0.6)
    assert json.loads((tmp_path / "check.json").read_text())["high 1 0"]["model_dbm"] == 0.0


def test_transient_without_carrier():
    silent = carrier_run(lambda t: 0 * t)
    quiet = model.load(synthetic(gm0=0.005))
    row = model_blocks.compare(quiet, "high", 0, 0, *silent, 60e-9)
    assert row["transient_hz"] is None and not row["model_starts"]
    with pytest.raises(BenchError, match="no carrier in its transient"):
        model_blocks.compare(model.load(synthetic()), "high", 0, 0, *silent, 60e-9)


def test_bank_takes_its_pins_wiring():
    lines = ["xcoarse_xs3 xcoarse_n3 coarse3 vss vss sg13_lv_nmos w=158.72u l=0.13u",
             "Cw152 coarse3 vss 4.1063e-14", "Cw136 coarse3 fine0 5.17226e-14", "Cw20 gate gb 1e-15"]
    pins = ["coarse3", "coarse2", "coarse1", "coarse0"]
    inside, outside = model_blocks.bank_lines(lines, "xcoarse_", pins)
    assert inside == lines[:3] and outside == lines[3:]
    text = model_blocks.bank_subckt(inside, "coarse_bank", "xcoarse_", ["gate", "vss", "vdd", *pins])
    assert "Cw136 coarse3 vss 5.17226e-14" in text.splitlines()


def test_netlist_without_m1_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt dcopa vdd vss\nXM2 drain gate source vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    where = model_blocks.Corner("typical", 0.5, tmp_path / "header.spice", netlist, tmp_path, 27.0)
    with pytest.raises(BenchError, match="0 matches"):
        model_blocks.netlists(where, tmp_path / "model")


# Garbled or missing input

def test_garbled_file_fails():
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load(CASES / "model_garbled.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load(tmp_path / "absent.json")


def test_missing_range_fails():
    data = synthetic()
    del data["ranges"]["low"]
    with pytest.raises(ModelError, match="has no low"):
        model.load(data)


def test_missing_bank_fails():
    data = synthetic()
    del data["ranges"]["high"]["tank"]["banks"]["fine_code3"]
    with pytest.raises(ModelError, match="banks has no fine_code3"):
        model.load(data)


def test_value_that_is_not_finite_fails():
    data = synthetic()
    data["ranges"]["high"]["tank"]["impedance"]["drain"]["drain"]["re"][7] = float("nan")
    with pytest.raises(ModelError, match="not finite"):
        model.load(data)


def test_short_table_fails():
    data = synthetic()
    data["ranges"]["high"]["m1"]["terms"]["gm"][1]["im"].pop()
    with pytest.raises(ModelError, match=r"terms.gm\[1\].im has 30 values, 31 expected"):
        model.load(data)


def test_other_format_fails():
    data = synthetic()
    data["format"] = "intank-model-0"
    with pytest.raises(ModelError, match="format"):
        model.load(data)


def test_code_out_of_range_fails():
    built = model.load(synthetic())
    with pytest.raises(ModelError, match="coarse code"):
        built.carrier("high", 16, 0)
    with pytest.raises(ModelError, match="range must be"):
        built.carrier("mid", 0, 0)


def test_oscillator_at_its_threshold():
    # Gm of 0.0101 at rest meets the 0.01 that the loop needs at 10 mV, below the table's 50 mV,
    # so the carrier is the small-signal one and the result says it has not settled
    result = model.load(synthetic(gm0=0.0101)).carrier("high", 0, 0)
    assert not result.settled
    assert result.small_signal_gain == pytest.approx(0.0101 * 0.95 * 100, rel=1e-4)
    assert result.frequency_hz == pytest.approx(model.tank_frequency(2e-9, 2e-12), rel=1e-6)
    assert model.load(synthetic()).carrier("high", 0, 0).settled


def test_code_that_does_not_start_ignores_the_tables_top():
    # Cgs rising to 3 pF at 0.8 V puts the loop phase's zero near 1.9 GHz at the tables' top, below
    # the anchors' window, but a code at 0.5 of loop gain never gets there
    data = synthetic(gm0=0.005)
    amplitudes = np.array(data["ranges"]["high"]["m1"]["amplitudes_v"])
    data["ranges"]["high"]["m1"]["terms"]["gs"] = [complex_entry(3e-12 * amplitudes / 0.8) for _ in range(3)]
    built = model.load(data)
    with pytest.raises(ModelError, match="no zero"):
        built.carrier_at("high", 0, 0, 0.8)
    result = built.carrier("high", 0, 0)
    assert not result.settled
    assert result.small_signal_gain == pytest.approx(0.005 * 0.95 * 100, rel=0.01)


def test_steady_state_below_where_the_phase_zero_leaves_the_tables():
    # Gm = 0.0125 (1 - a) meets the loop's 0.01 at 0.2 V. Cgs rising above 0.3 V, by 3 pF at 0.5 V,
    # takes the loop phase's zero out of the anchors' window from the middle of the tables up.
    data = synthetic(gm0=0.0125)
    amplitudes = np.array(data["ranges"]["high"]["m1"]["amplitudes_v"])
    gs = np.where(amplitudes > 0.3, 3e-12 * (amplitudes - 0.3) / 0.2, 0.0)
    data["ranges"]["high"]["m1"]["terms"]["gs"] = [complex_entry(gs) for _ in range(3)]
    built = model.load(data)
    with pytest.raises(ModelError, match="no zero"):
        built.carrier_at("high", 0, 0, 0.45)
    result = built.carrier("high", 0, 0)
    assert result.settled
    assert result.amplitude_v == pytest.approx(0.2, abs=1e-4)
    assert result.frequency_hz == pytest.approx(model.tank_frequency(2e-9, 2e-12), rel=1e-6)


def test_amplitude_above_the_driven_run_fails():
    # Gm = 0.1 (1 - a) meets 0.01 at 0.9 V, above the table's 0.8 V
    with pytest.raises(ModelError, match="above the driven run's tables"):
        model.load(synthetic(gm0=0.1)).carrier("high", 0, 0)


def test_garbled_pushing_record_fails():
    record = json.loads((CASES / "model_pushing_typical.json").read_text())
    del record["down"]
    with pytest.raises(ModelError, match="has no down"):
        model.supply_spur(record, 0.01)
    record = json.loads((CASES / "model_pushing_typical.json").read_text())
    record["up"]["pout_dbm"] = "n/a"
    with pytest.raises(ModelError, match="up.pout_dbm must be a number"):
        model.supply_spur(record, 0.01)
