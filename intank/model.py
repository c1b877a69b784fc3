"""Model of the intank carrier, output power, supply spur and phase noise, from block-run parameters."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq
from scipy.special import jv

FORMAT = "intank-model-2"
RANGES = ("high", "low")
NODES = ("gate", "source", "drain", "out")
PORTS = ("gate", "source", "drain")
COARSE_BITS = 4
FINE_BITS = 5
BANKS = ([f"coarse_code{code}" for code in range(2 ** COARSE_BITS)]
         + [f"fine_code{code}" for code in range(2 ** FINE_BITS)] + ["fixed"])

WALK_STRIDE = 4

# M1 at the fundamental: gate, source and drain charge partials, each weighted by its own branch
# voltage, and the channel current over vgs
CHARGE_TERMS = ("gs", "gd", "gb", "sg", "sd", "sb", "dg", "ds", "db")
M1_TERMS = CHARGE_TERMS + ("gm",)

# The gate's own parts beside M1 and the banks (the hold switches above all) at the fundamental, as
# an admittance. The passive network already holds their small-signal part, so the model stamps
# only its rise over the smallest amplitude, which at the high range's top codes is a conductance
# of tenths of a mS from the hold PMOS's drain junction.
SWING_TERMS = ("gate_swing",)
TABLE_TERMS = M1_TERMS + SWING_TERMS

# Rows gate, source, drain: each term with the node at the other end of its branch (None for vss)
STAMPS = {0: (("gs", 1), ("gd", 2), ("gb", None)),
          1: (("sg", 0), ("sd", 2), ("sb", None)),
          2: (("dg", 0), ("ds", 1), ("db", None))}
LOAD_OHM = 50.0
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# Parameter input

def _finite_array(values, where, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{where} is not a list of numbers: {error}") from error
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{where} must be a list of at least 2 numbers")
    if length is not None and array.size != length:
        raise ModelError(f"{where} has {array.size} values, {length} expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where} holds a value that is not finite")
    return array


def _complex(entry, where, length):
    if not isinstance(entry, dict) or set(entry) != {"re", "im"}:
        raise ModelError(f"{where} must be an object with exactly the keys re and im")
    return _finite_array(entry["re"], f"{where}.re", length) + 1j * _finite_array(entry["im"], f"{where}.im", length)


def _grid(values, where):
    grid = _finite_array(values, where)
    if np.any(np.diff(grid) <= 0):
        raise ModelError(f"{where} does not increase")
    return grid


def _section(data, key, where):
    if not isinstance(data, dict):
        raise ModelError(f"{where} must be an object")
    if key not in data:
        raise ModelError(f"{where} has no {key}")
    return data[key]


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} must be a number, got {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{where} must be a finite{' positive' if positive else ''} number, got {value}")
    return float(value)


class _Complex:
    """Complex samples on a frequency grid, cubic in real and imaginary parts."""

    def __init__(self, grid, values):
        self.low, self.high = grid[0], grid[-1]
        self.real = CubicSpline(grid, values.real)
        self.imag = CubicSpline(grid, values.imag)

    def __call__(self, x):
        if not self.low <= x <= self.high:
            raise ModelError(f"{x / 1e9:.4f} GHz is outside the block runs' sweep, "
                             f"{self.low / 1e9:.3f} to {self.high / 1e9:.3f} GHz")
        return complex(self.real(x), self.imag(x))


class Tank:
    """The passive part of one range: T1, T2 and every block but M1 and the banks, plus the banks."""

    def __init__(self, data, where):
        grid = _grid(_section(data, "frequencies_hz", where), f"{where}.frequencies_hz")
        impedance = _section(data, "impedance", where)
        self.impedance = {}
        for node in NODES:
            row = _section(impedance, node, f"{where}.impedance")
            for port in PORTS:
                values = _complex(_section(row, port, f"{where}.impedance.{node}"),
                                  f"{where}.impedance.{node}.{port}", grid.size)
                self.impedance[(node, port)] = _Complex(grid, values)

        bank_grid = _grid(_section(data, "bank_frequencies_hz", where), f"{where}.bank_frequencies_hz")
        banks = _section(data, "banks", where)
        self.banks = {name: _Complex(bank_grid, _complex(_section(banks, name, f"{where}.banks"),
                                                         f"{where}.banks.{name}", bank_grid.size))
                      for name in BANKS}
        self.low = max(grid[0], bank_grid[0])
        self.high = min(grid[-1], bank_grid[-1])

    def network(self, frequency):
        """Impedance of the passive network, rows gate, source, drain, out, columns gate, source, drain."""
        return np.array([[self.impedance[(node, port)](frequency) for port in PORTS] for node in NODES])

    def bank(self, coarse, fine, frequency):
        """Admittance of both banks at a code, each bank as measured at its own code.

        A bank is not the sum of its bits. Each off switch's node couples to its neighbours' wiring,
        which an on neighbour grounds, so on the extraction the fine bank at 31 holds 11 fF less
        than its five bits added up.
        """
        _check_code(coarse, fine)
        return self.banks[f"coarse_code{coarse}"](frequency) + self.banks[f"fine_code{fine}"](frequency)

    def admittance(self, frequency, m1):
        """Nodal admittance of gate, source and drain: the network with M1's charges and the gate's
        swing term, no banks, no Gm."""
        y = np.linalg.inv(self.network(frequency)[:3])
        jw = 2j * math.pi * frequency
        for row, branches in STAMPS.items():
            for term, column in branches:
                y[row, row] += jw * m1[term]
                if column is not None:
                    y[row, column] -= jw * m1[term]
        y[0, 0] += m1["gate_swing"]
        return y

    def loop(self, coarse, fine, frequency, m1):
        """vgs per unit channel current with M1's charges and the banks in place, and the node voltages.

        The channel current leaves the drain node and enters the source node, so the oscillator
        holds where Gm times this transimpedance is 1.
        """
        z = self.network(frequency)
        admittance = self.admittance(frequency, m1)
        admittance[0, 0] += self.bank(coarse, fine, frequency)
        voltages = np.linalg.solve(admittance, np.array([0.0, 1.0, -1.0]))
        out = z[3] @ (np.linalg.inv(z[:3]) @ voltages)
        return voltages[0] - voltages[1], np.append(voltages, out)

    def loop_frequency(self, coarse, fine, m1):
        """Frequency where Gm times the loop transimpedance is real, for fixed M1 terms."""
        def phase(frequency):
            return np.angle(self.loop(coarse, fine, frequency, m1)[0] * m1["gm"])

        return _falling_zero(phase, self.low, self.high)

    def effective_inductance(self, frequency):
        """T1's gate winding with its source loading: the gate's own admittance less its fixed capacitors."""
        gate = 1 / self.impedance[("gate", "gate")](frequency) - self.banks["fixed"](frequency)
        return -1 / (2 * math.pi * frequency * gate.imag)


def _falling_zero(function, low, high, points=161):
    grid = np.linspace(low, high, points)
    values = np.array([function(x) for x in grid])
    crossings = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0) & (values[:-1] - values[1:] < math.pi))
    if crossings.size == 0:
        raise ModelError(f"loop phase has no zero between {low / 1e9:.3f} and {high / 1e9:.3f} GHz")
    i = crossings[0]
    return brentq(function, grid[i], grid[i + 1], xtol=1.0)


def _falling_zero_near(function, near, low, high, step=5e6, steps=40):
    """The falling zero next to near, found by stepping outward from it, or None."""
    here = min(max(near, low), high)
    value = function(here)
    direction = 1 if value > 0 else -1
    for _ in range(steps):
        there = min(max(here + direction * step, low), high)
        if there == here:
            return None
        next_value = function(there)
        if abs(next_value - value) >= math.pi:
            return None
        if (next_value > 0) != (value > 0):
            below, above = sorted((here, there))
            if not (function(below) > 0 >= function(above)):
                return None
            return brentq(function, below, above, xtol=1.0)
        here, value = there, next_value
    return None


def _check_code(coarse, fine):
    for name, value, bits in (("coarse", coarse, COARSE_BITS), ("fine", fine, FINE_BITS)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** bits:
            raise ModelError(f"{name} code must be an integer from 0 to {2 ** bits - 1}, got {value!r}")


class Transistor:
    """M1 at the fundamental, against gate amplitude and frequency, from the driven run."""

    def __init__(self, data, where):
        self.anchors = _grid(_section(data, "anchors_hz", where), f"{where}.anchors_hz")
        if self.anchors.size != 3:
            raise ModelError(f"{where}.anchors_hz must hold 3 frequencies, got {self.anchors.size}")
        self.amplitudes = _grid(_section(data, "amplitudes_v", where), f"{where}.amplitudes_v")
        terms = _section(data, "terms", where)
        self.terms = {}
        for term in TABLE_TERMS:
            rows = _section(terms, term, f"{where}.terms")
            if not isinstance(rows, list) or len(rows) != 3:
                raise ModelError(f"{where}.terms.{term} must list one table for each of the 3 anchors")
            self.terms[term] = [_Complex(self.amplitudes, _complex(row, f"{where}.terms.{term}[{k}]",
                                                                   self.amplitudes.size))
                                for k, row in enumerate(rows)]

    def _amplitude(self, amplitude):
        low, high = self.amplitudes[0], self.amplitudes[-1]
        if not low <= amplitude <= high:
            raise ModelError(f"gate amplitude {amplitude:.3f} V is outside the driven run, {low:.3f} to {high:.3f} V")

    def at(self, amplitude, frequency):
        """M1's terms and the gate's swing term at this amplitude, quadratic in frequency through the
        three anchors.

        Gm goes through the anchors in frequency like the charges. At large swing two anchors can
        reach nearly the same vds/vgs while the source takes a different share of the gate swing,
        so their vgs and Gm differ and Gm is no function of vds/vgs there.
        """
        self._amplitude(amplitude)
        span = self.anchors[-1] - self.anchors[0]
        if not self.anchors[0] - 0.1 * span <= frequency <= self.anchors[-1] + 0.1 * span:
            raise ModelError(f"{frequency / 1e9:.4f} GHz is too far outside the driven run's anchors "
                             f"{self.anchors[0] / 1e9:.3f} to {self.anchors[-1] / 1e9:.3f} GHz")
        terms = {term: _lagrange(frequency, self.anchors, [table(amplitude) for table in self.terms[term]])
                 for term in M1_TERMS}
        smallest = self.amplitudes[0]
        terms["gate_swing"] = _lagrange(frequency, self.anchors, [table(amplitude) - table(smallest)
                                                                  for table in self.terms["gate_swing"]])
        return terms


def _lagrange(x, nodes, values):
    x0, x1, x2 = nodes
    weights = ((x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2)),
               (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2)),
               (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))
    return sum(w * v for w, v in zip(weights, values))


@dataclass
class Carrier:
    frequency_hz: float
    amplitude_v: float
    settled: bool
    small_signal_gain: float
    small_signal_hz: float
    source_ratio: complex
    drain_ratio: complex
    gm_s: complex
    fixed_f: float
    bank_f: float
    m1_share_f: float
    tank_f: float
    inductance_h: float
    tank_frequency_hz: float
    drain_v: float
    out_v: float
    pout_dbm: float


def tank_frequency(inductance, capacitance):
    """Resonance of an LC tank, f = 1 / (2 pi sqrt(L C))."""
    inductance = _number(inductance, "inductance", positive=True)
    capacitance = _number(capacitance, "capacitance", positive=True)
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def m1_share(cgs, cgd, cgb, source_ratio, drain_ratio):
    """M1's part of the gate tank, Cgs (1 - vs/vg) + Cgd (1 - vd/vg) + Cgb, with signed ratios.

    The drain swings against the gate, so vd/vg is near -0.7 and its Cgd counts 1.7 times.
    """
    return (cgs * (1 - source_ratio) + cgd * (1 - drain_ratio) + cgb).real


def transient_carrier(frequency, step):
    """Carrier that a gear transient at this maximum step shows for a circuit running at frequency.

    Second-order gear sees every capacitor and inductor scaled by 1 + (2 pi f h)^2 / 3, so a
    simulated carrier sits that fraction below the circuit's own.
    """
    frequency = _number(frequency, "frequency", positive=True)
    step = _number(step, "step")
    if step < 0:
        raise ModelError(f"step must not be negative, got {step}")
    return frequency * (1 - (2 * math.pi * frequency * step) ** 2 / 3)


class Model:
    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("model parameters must be a JSON object")
        if data.get("format") != FORMAT:
            raise ModelError(f"model parameters have format {data.get('format')!r}, {FORMAT!r} expected")
        self.corner = _section(data, "corner", "parameters")
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("parameters.corner must be a corner name")
        self.vdd = _number(_section(data, "vdd", "parameters"), "parameters.vdd", positive=True)
        self.temp = _number(_section(data, "temp", "parameters"), "parameters.temp")
        ranges = _section(data, "ranges", "parameters")
        self.tanks, self.transistors = {}, {}
        for name in RANGES:
            section = _section(ranges, name, "parameters.ranges")
            self.tanks[name] = Tank(_section(section, "tank", f"ranges.{name}"), f"ranges.{name}.tank")
            self.transistors[name] = Transistor(_section(section, "m1", f"ranges.{name}"), f"ranges.{name}.m1")

    def carrier(self, range_name, coarse, fine):
        """Carrier, gate amplitude and output of one code.

        The carrier f and the gate amplitude a solve Gm(a, f) Z_gs(f) = 1, where Z_gs is vgs per
        unit of M1's channel current through T1, T2 and the banks with M1's charges in place. The
        tank formula f = 1 / (2 pi sqrt(L_eff C_tank)), with C_tank = C_fixed + C_banks
        + Cgs (1 - vs/vg) + Cgd (1 - vd/vg) + Cgb, comes back beside it as tank_frequency_hz. It
        misses the quadrature part of the current that the source feeds back through T1, which
        moves the low range by about 40 MHz.
        """
        gain, phase_zero, low, high = self._loop(range_name, coarse, fine)
        tank, transistor = self.tanks[range_name], self.transistors[range_name]
        smallest = transistor.amplitudes[0]

        small_frequency = phase_zero(smallest)
        small_signal_gain = abs(gain(small_frequency, smallest))

        # Below unit loop gain at the smallest amplitude the oscillator sits at its start-up threshold,
        # growing or dying too slowly to settle, and runs where the small-signal loop phase is zero
        if small_signal_gain <= 1:
            frequency, amplitude = small_frequency, smallest
        else:
            frequency, amplitude = self._steady_amplitude(range_name, coarse, fine, gain, phase_zero)

        m1 = transistor.at(amplitude, frequency)
        transimpedance, voltages = tank.loop(coarse, fine, frequency, m1)
        scale = amplitude / abs(voltages[0])
        source_ratio, drain_ratio = voltages[1] / voltages[0], voltages[2] / voltages[0]
        omega = 2 * math.pi * frequency
        fixed = tank.banks["fixed"](frequency).imag / omega
        bank = tank.bank(coarse, fine, frequency).imag / omega
        share = m1_share(m1["gs"], m1["gd"], m1["gb"], source_ratio, drain_ratio)
        inductance = tank.effective_inductance(frequency)
        out = abs(voltages[3]) * scale
        return Carrier(
            frequency_hz=frequency, amplitude_v=amplitude, settled=small_signal_gain > 1,
            small_signal_gain=small_signal_gain, small_signal_hz=small_frequency,
            source_ratio=source_ratio, drain_ratio=drain_ratio,
            gm_s=m1["gm"], fixed_f=fixed, bank_f=bank, m1_share_f=share, tank_f=fixed + bank + share,
            inductance_h=inductance, tank_frequency_hz=tank_frequency(inductance, fixed + bank + share),
            drain_v=abs(voltages[2]) * scale, out_v=out,
            pout_dbm=10 * math.log10(out ** 2 / (2 * LOAD_OHM) / 1e-3))

    def _steady_amplitude(self, range_name, coarse, fine, gain, phase_zero):
        """Carrier and gate amplitude where the loop gain at the loop phase zero first falls to 1.

        The walk goes up the driven run's amplitudes from the smallest, as the oscillation grows
        from rest, in steps of WALK_STRIDE table points, over which the smoothed tables do not
        turn. At codes near their start-up threshold the phase zero leaves the tables at large
        swing while it is still inside them where the gain reaches 1, so the amplitudes above the
        crossing are never asked for. Each phase zero is sought next to the nearest one found.
        """
        zeros = {}

        def excess(amplitude):
            near = zeros[min(zeros, key=lambda known: abs(known - amplitude))] if zeros else None
            zeros[amplitude] = phase_zero(amplitude, near)
            return math.log(abs(gain(zeros[amplitude], amplitude)))

        amplitudes = self.transistors[range_name].amplitudes
        below = amplitudes[0]
        for above in [*amplitudes[WALK_STRIDE::WALK_STRIDE], amplitudes[-1]]:
            if excess(above) <= 0:
                amplitude = brentq(excess, below, above, xtol=1e-6)
                return phase_zero(amplitude, zeros[above]), amplitude
            below = above
        raise ModelError(f"{range_name} range code {coarse}/{fine}: loop gain is "
                         f"{math.exp(excess(below)):.3f} at {below:.3f} V, so the steady state lies above "
                         f"the driven run's tables")

    def _loop(self, range_name, coarse, fine):
        if range_name not in RANGES:
            raise ModelError(f"range must be one of {RANGES}, got {range_name!r}")
        _check_code(coarse, fine)
        tank, transistor = self.tanks[range_name], self.transistors[range_name]
        low = max(tank.low, transistor.anchors[0] - 0.05 * np.ptp(transistor.anchors))
        high = min(tank.high, transistor.anchors[-1] + 0.05 * np.ptp(transistor.anchors))

        def gain(frequency, amplitude):
            m1 = transistor.at(amplitude, frequency)
            return tank.loop(coarse, fine, frequency, m1)[0] * m1["gm"]

        def phase_zero(amplitude, near=None):
            def phase(frequency):
                return np.angle(gain(frequency, amplitude))

            if near is not None:
                found = _falling_zero_near(phase, near, low, high)
                if found is not None:
                    return found
            return _falling_zero(phase, low, high, points=41)

        return gain, phase_zero, low, high

    def carrier_at(self, range_name, coarse, fine, amplitude):
        """Frequency where the loop phase is zero with M1 at this gate amplitude, held inside the tables.

        This is the carrier of an oscillation still growing or dying through that amplitude.
        """
        amplitude = _number(amplitude, "amplitude", positive=True)
        _, phase_zero, _, _ = self._loop(range_name, coarse, fine)
        amplitudes = self.transistors[range_name].amplitudes
        return phase_zero(min(max(amplitude, amplitudes[0]), amplitudes[-1]))

    def gate_tank(self, range_name, coarse, fine, frequency, amplitude):
        """Loss conductance, capacitance (half the susceptance slope) and loaded Q of the gate node with M1 passive."""
        tank, transistor = self.tanks[range_name], self.transistors[range_name]
        m1 = transistor.at(amplitude, frequency)

        def admittance(f):
            y = tank.admittance(f, m1)
            y[0, 0] += tank.bank(coarse, fine, f)
            return 1 / np.linalg.inv(y)[0, 0]

        delta = 1e6
        conductance = admittance(frequency).real
        slope = (admittance(frequency + delta).imag - admittance(frequency - delta).imag) / (4 * math.pi * delta)
        if conductance <= 0 or slope <= 0:
            raise ModelError(f"gate tank at {frequency / 1e9:.4f} GHz has conductance {conductance:.3g} S "
                             f"and susceptance slope {slope:.3g} F, both must be positive")
        return conductance, slope / 2, 2 * math.pi * frequency * slope / (2 * conductance)


def load(source):
    """Model from a parameter file or an already parsed dict."""
    if isinstance(source, dict):
        return Model(source)
    path = Path(source)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read model parameters {path}: {error.strerror or error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error
    return Model(data)


def largest_error(model_hz, measured_hz):
    """Code and signed error of the largest model-against-transistor difference, in Hz."""
    if not model_hz or set(model_hz) != set(measured_hz):
        raise ModelError("model and measured carriers must cover the same, non-empty set of codes")
    errors = {code: _number(model_hz[code], f"model carrier {code}", positive=True)
              - _number(measured_hz[code], f"measured carrier {code}", positive=True) for code in model_hz}
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code]


# Supply spur

def _pushing_point(record, name):
    point = _section(record, name, "pushing record")
    return (_number(_section(point, "f_ghz", f"pushing record {name}"), f"{name}.f_ghz", positive=True) * 1e9,
            _number(_section(point, "pout_dbm", f"pushing record {name}"), f"{name}.pout_dbm"))


def supply_gains(record, step):
    """Frequency (Hz/V) and relative amplitude (1/V) change with vdd, each the larger of its up and down slopes."""
    step = _number(step, "step", positive=True)
    (f_nominal, p_nominal), (f_up, p_up), (f_down, p_down) = (
        _pushing_point(record, name) for name in ("nominal", "up", "down"))
    frequency = [(f_up - f_nominal) / step, (f_nominal - f_down) / step]
    amplitude = [(10 ** ((p_up - p_nominal) / 20) - 1) / step, (1 - 10 ** ((p_down - p_nominal) / 20)) / step]
    return max(frequency, key=abs), max(amplitude, key=abs)


def sidebands(beta, am_index):
    """Lower and upper first sidebands in dBc of a carrier with tone FM index beta and AM index m in phase.

    (1 + m cos wm t) cos(w0 t + beta sin wm t) puts J1(beta) + m/2 (J0 + J2) at w0 + wm and
    -J1(beta) + m/2 (J0 + J2) at w0 - wm, so FM and AM add on one side and cancel on the other.
    """
    beta = _number(beta, "beta")
    am_index = _number(am_index, "am_index")
    carrier = jv(0, beta)
    common = am_index / 2 * (jv(0, beta) + jv(2, beta))
    levels = []
    for side in (-jv(1, beta) + common, jv(1, beta) + common):
        if side == 0:
            levels.append(-math.inf)
        else:
            levels.append(20 * math.log10(abs(side) / abs(carrier)))
    return tuple(levels)


def supply_spur(record, step, ripple_vpp=2e-3, offset=2e6):
    """Larger sideband for a sine of ripple_vpp at offset on vdd, from the pushing bench's record."""
    ripple_vpp = _number(ripple_vpp, "ripple_vpp", positive=True)
    offset = _number(offset, "offset", positive=True)
    frequency_gain, amplitude_gain = supply_gains(record, step)
    beta = frequency_gain * ripple_vpp / 2 / offset
    am_index = amplitude_gain * ripple_vpp / 2
    lower, upper = sidebands(beta, am_index)
    return {"pushing_hz_per_v": frequency_gain, "am_per_v": amplitude_gain, "beta": beta, "am_index": am_index,
            "lower_dbc": lower, "upper_dbc": upper, "spur_dbc": max(lower, upper)}


# Phase noise

def phase_noise(noise_density, amplitude, conductance, quality, frequency, offset, temperature=300.15):
    """Leeson's estimate L = (2 F k T / Ps) (f0 / (2 Q df))^2 in dBc/Hz, with F and Ps from the gate node.

    noise_density is the gate's equivalent noise current (A^2/Hz) and conductance the tank loss
    that M1 cancels, so F = i^2 / (4 k T G) and Ps = G a^2 / 2.
    """
    noise_density = _number(noise_density, "noise_density", positive=True)
    amplitude = _number(amplitude, "amplitude", positive=True)
    conductance = _number(conductance, "conductance", positive=True)
    quality = _number(quality, "quality", positive=True)
    frequency = _number(frequency, "frequency", positive=True)
    offset = _number(offset, "offset", positive=True)
    temperature = _number(temperature, "temperature", positive=True)
    factor = noise_density / (4 * BOLTZMANN * temperature * conductance)
    power = conductance * amplitude ** 2 / 2
    level = 2 * factor * BOLTZMANN * temperature / power * (frequency / (2 * quality * offset)) ** 2
    return {"noise_factor": factor, "tank_power_w": power, "quality": quality, "dbc_hz": 10 * math.log10(level)}


def fm_noise(voltage_density, sensitivity, offset):
    """Phase noise in dBc/Hz of a node whose noise moves the carrier, L = K^2 v^2 / (2 fm^2).

    voltage_density is the node's noise v^2 (V^2/Hz) at the offset fm, and sensitivity K the
    carrier's change with the node's voltage (Hz/V). The carrier's frequency noise K^2 v^2 over
    fm^2 is its phase noise, and each sideband holds half of it.
    """
    voltage_density = _number(voltage_density, "voltage_density", positive=True)
    sensitivity = _number(sensitivity, "sensitivity")
    offset = _number(offset, "offset", positive=True)
    if sensitivity == 0:
        raise ModelError("sensitivity is zero, so the node moves no carrier")
    return 10 * math.log10(sensitivity ** 2 * voltage_density / (2 * offset ** 2))


def noise_sum(levels):
    """Sum in dBc/Hz of noise levels in dBc/Hz from sources that do not correlate."""
    if not levels:
        raise ModelError("no noise levels to add")
    return 10 * math.log10(sum(10 ** (_number(level, "level") / 10) for level in levels))
