"""Carrier bench: each range tuned to 2.44 GHz by code and the low range to the band's edges, then one long run each."""

import json
import sys
from dataclasses import dataclass

from benches import devices
from benches.runner import (BenchError, admittance_job, carrier, carrier_job, corner_value, main, resonance,
                            simulate)
from intank import measure

TARGET = 2.44e9
TOLERANCE = 2e6
BAND = (2.40e9, 2.4835e9)
SEARCH_STOP = 30e-9
SEARCH_READ = 12e-9
LONG_STOP = 150e-9
ATTEMPTS = 10
RANGES = {"high": 1, "low": 0}


@dataclass
class Goal:
    """Where a search aims, and the carriers that end it."""
    high_range: int
    target: float
    low: float
    high: float


# The low range also runs at the codes nearest the band's edges from inside. A window of 2.5 MHz
# holds at least one code wherever the fine step is below it.
EDGE_WINDOW = 2.5e6
GOALS = {
    "high": Goal(1, TARGET, TARGET - TOLERANCE, TARGET + TOLERANCE),
    "low": Goal(0, TARGET, TARGET - TOLERANCE, TARGET + TOLERANCE),
    "low_lower": Goal(0, BAND[0] + EDGE_WINDOW / 2, BAND[0], BAND[0] + EDGE_WINDOW),
    "low_upper": Goal(0, BAND[1] - EDGE_WINDOW / 2, BAND[1] - EDGE_WINDOW, BAND[1]),
}
EDGES = {"low_lower": BAND[0], "low_upper": BAND[1]}


def small_signal(where, high_range, codes):
    jobs = [admittance_job(f"ac_r{high_range}_c{coarse}_f{fine}", high_range, coarse, fine) for coarse, fine in codes]
    return {code: resonance(f, values)[0] for code, (f, values) in zip(codes, simulate(jobs, where))}


def start_codes(where, goals):
    """Coarse code nearest each target at mid fine, the fine step there and the fine codes in a coarse step.

    All come from the gate admittance, run once for each range.
    """
    mid = {high_range: small_signal(where, high_range, [(coarse, 16) for coarse in range(16)])
           for high_range in sorted({goal.high_range for goal in goals.values()})}
    chosen = {name: min(range(16), key=lambda coarse: abs(mid[goal.high_range][(coarse, 16)] - goal.target))
              for name, goal in goals.items()}
    ends = {}
    for high_range in mid:
        codes = sorted({(chosen[name], fine) for name, goal in goals.items() if goal.high_range == high_range
                        for fine in (0, 31)})
        ends[high_range] = small_signal(where, high_range, codes)
    step, per_coarse = {}, {}
    for name, goal in goals.items():
        coarse = chosen[name]
        step[name] = (ends[goal.high_range][(coarse, 0)] - ends[goal.high_range][(coarse, 31)]) / 31
        neighbour = coarse + 1 if coarse < 15 else coarse - 1
        coarse_step = abs(mid[goal.high_range][(coarse, 16)] - mid[goal.high_range][(neighbour, 16)])
        per_coarse[name] = max(1, round(coarse_step / step[name]))
    return chosen, step, per_coarse


def code_index(code, per_coarse):
    """Position of a code on one scale of fine steps, coarse steps counted as per_coarse fine steps."""
    return code[0] * per_coarse + code[1]


def code_at(index, per_coarse, coarse=None):
    """Code at a position of that scale: on the given coarse code where its fine span reaches, else
    with the fine code near its middle."""
    if coarse is None or not 0 <= index - coarse * per_coarse <= 31:
        coarse = min(max(round((index - 16) / per_coarse), 0), 15)
    return coarse, min(max(round(index - coarse * per_coarse), 0), 31)


def next_code(tried, step, per_coarse, target=TARGET):
    """Code expected at the target: from the fine step of the admittance runs after one transient, by
    the secant through the two transients nearest the target after that.

    Where a coarse step is not per_coarse fine steps, two codes a coarse and a fine step apart can
    give nearly the same carrier, and a secant flatter than a quarter of the fine step falls back
    to the fine step.
    """
    points = sorted(tried.items(), key=lambda item: abs(item[1] - target))
    (code, measured) = points[0]
    index = code_index(code, per_coarse)
    slope = -step
    if len(points) > 1:
        other, other_measured = points[1]
        slope = secant(measured - other_measured, index - code_index(other, per_coarse), step)
    return code_at(index + (target - measured) / slope, per_coarse, code[0])


def secant(rise, span, step):
    """Carrier change per fine step between two codes span fine steps apart, or the fine step
    where the two are as far apart as zero steps or the secant is flatter than a quarter of it."""
    if span and rise / span < -step / 4:
        return rise / span
    return -step


def on_coarse(tried, coarse, goal, step):
    """Next untried fine code of one coarse code towards the goal's target, or None.

    The carrier falls as the fine code rises, so the window lies between the highest fine code tried
    above it and the lowest tried below it. The code comes from the secant of the coarse code's own
    two codes nearest the target, or from the fine step, and is held inside those bounds. None means
    that the bounds are neighbours, so the window falls in a gap of this coarse code, or that no
    fine code is left.
    """
    own = {fine: carrier_hz for (each, fine), carrier_hz in tried.items() if each == coarse}
    if not own:
        return None
    first = max((fine for fine, carrier_hz in own.items() if carrier_hz > goal.high), default=-1)
    last = min((fine for fine, carrier_hz in own.items() if carrier_hz < goal.low), default=32)
    free = [fine for fine in range(first + 1, last) if fine not in own]
    if not free:
        return None
    points = sorted(own.items(), key=lambda item: abs(item[1] - goal.target))
    fine, measured = points[0]
    slope = -step
    if len(points) > 1:
        other, other_measured = points[1]
        slope = secant(measured - other_measured, fine - other, step)
    guess = fine + (goal.target - measured) / slope
    return coarse, min(free, key=lambda each: abs(each - guess))


def across_gap(tried, goal, per_coarse, step):
    """A code on a neighbouring coarse code where two neighbouring fine codes of one coarse code lie
    on both sides of the goal's window, or None.

    At fast_hot the fine bank's top bit moves the large-signal carrier by several fine steps, so a
    window can fall in that gap, and the coarse code beside it reaches the same carriers with its
    other fine codes. The first neighbour starts a coarse step of fine codes away and is then
    searched on its own codes until its window closes too, before the other neighbour is tried.
    """
    for (coarse, fine), carrier_hz in sorted(tried.items()):
        below = tried.get((coarse, fine + 1))
        if below is None or not (carrier_hz > goal.high and below < goal.low):
            continue
        for neighbour, shift in ((coarse - 1, per_coarse), (coarse + 1, -per_coarse)):
            if not 0 <= neighbour <= 15:
                continue
            if any(each == neighbour for each, _ in tried):
                code = on_coarse(tried, neighbour, goal, step)
            else:
                code = (neighbour, min(max(round(fine + 0.5 + shift), 0), 31))
            if code is not None and code not in tried:
                return code
    return None


def search(where, goals=GOALS):
    """Codes that tune each goal's range nearest its target, by at most ten kicked transients each.

    Each transient is read over its last 12 ns, which start 17 ns after the kick, where its carrier
    lies within 0.2 MHz of a 150 ns run started from en. The admittance runs start the search only:
    the large-signal carrier lies up to 100 MHz from their resonance at fast_hot, and a coarse step
    in large signal is not the number of fine steps that they give.
    """
    coarse, step, per_coarse = start_codes(where, goals)
    codes = {name: (coarse[name], 16) for name in goals}
    tried = {name: {} for name in goals}
    for attempt in range(ATTEMPTS):
        running = [name for name in goals if codes[name] not in tried[name]]
        if not running:
            break
        jobs = [carrier_job(f"search{attempt}_{name}", goals[name].high_range, *codes[name], stop=SEARCH_STOP,
                            kicked=True) for name in running]
        for name, (t, values) in zip(running, simulate(jobs, where)):
            tried[name][codes[name]] = carrier(t, values, SEARCH_STOP - SEARCH_READ, SEARCH_STOP)["f_ghz"] * 1e9
        for name, goal in goals.items():
            if not any(goal.low <= f <= goal.high for f in tried[name].values()):
                codes[name] = (across_gap(tried[name], goal, per_coarse[name], step[name])
                               or next_code(tried[name], step[name], per_coarse[name], goal.target))
                # A secant back onto a tried code narrows in on the nearest code's coarse code instead
                if codes[name] in tried[name]:
                    nearest = min(tried[name], key=lambda code: abs(tried[name][code] - goal.target))
                    codes[name] = on_coarse(tried[name], nearest[0], goal, step[name]) or codes[name]
    (where.folder / "carrier_search.json").write_text(json.dumps(
        {name: {f"{coarse} {fine}": f for (coarse, fine), f in found.items()} for name, found in tried.items()},
        indent=1))
    return {name: pick(tried[name], goals[name], EDGES.get(name)) for name in goals}


def pick(tried, goal, edge=None):
    """The tried code nearest the target, or for a band edge the code inside the band nearest the edge."""
    if edge is None:
        return min(tried, key=lambda code: abs(tried[code] - goal.target))
    inside = [code for code, f in tried.items() if BAND[0] <= f <= BAND[1]]
    if not inside:
        found = ", ".join(f"{f / 1e9:.4f}" for f in sorted(tried.values()))
        raise BenchError(f"no code tried for the edge at {edge / 1e9:.4f} GHz lies inside the band ({found} GHz)")
    return min(inside, key=lambda code: abs(tried[code] - edge))


def stress(t, values, vectors, found, vddl):
    """Terminal-pair extremes of every MOS device over the whole run."""
    names = {expression: name for name, expression in vectors.items()}

    def wave(node):
        return values[names[devices.vector(node)]] if node != "0" else 0 * t

    return {device.path: {"model": device.model, "nodes": device.nodes,
                          **measure.device_stress(t, {name: wave(node) for name, node in device.nodes.items()},
                                                  device.channel, vddl)}
            for device in found}


def thin_oxide_stress(tables, oscillator):
    """Device and judged peak of each pair, worse range, over every thin-oxide device but the oscillator's."""
    judged = {f"{name} {path}": table for name in RANGES for path, table in tables[name].items()
              if path not in oscillator and devices.MOS.match(table["model"]).group(1) == "lv"}
    return {pair: measure.worst_stress(judged, pair) for pair in measure.PAIRS}


def figures(result, worst):
    """The high range's figures, the low range's power and efficiency at 2.44 GHz and at both band edges, the
    worse range's wire current and stress."""
    high, low = result["high"], result["low"]
    if abs(low["f_ghz"] * 1e9 - TARGET) > 5e6:
        raise BenchError(f"low range reached {low['f_ghz']:.4f} GHz, not 2.44 GHz")
    for name, edge in EDGES.items():
        if not BAND[0] - 1e6 <= result[name]["f_ghz"] * 1e9 <= BAND[1] + 1e6:
            raise BenchError(f"low range at the {edge / 1e9:.4f} GHz edge reached {result[name]['f_ghz']:.4f} GHz, "
                             "outside the band")
    return {
        "f_ghz": high["f_ghz"],
        "pout_dbm": high["pout_dbm"],
        "pdc_mw": high["pdc_mw"],
        "hd2_dbc": high["hd2_dbc"],
        "hd3_dbc": high["hd3_dbc"],
        "vgs_peak_v": high["vgs_peak_v"],
        "vgd_peak_v": high["vgd_peak_v"],
        "pout_low_dbm": low["pout_dbm"],
        "efficiency_low_pct": low["efficiency_pct"],
        "pout_low_lower_dbm": result["low_lower"]["pout_dbm"],
        "efficiency_low_lower_pct": result["low_lower"]["efficiency_pct"],
        "pout_low_upper_dbm": result["low_upper"]["pout_dbm"],
        "efficiency_low_upper_pct": result["low_upper"]["efficiency_pct"],
        "vdd_wire_ma": max(high["vdd_wire_ma"], low["vdd_wire_ma"]),
        **{f"stress_{pair}_v": value for pair, (_, value) in worst.items()},
    }


def bench(where):
    # Devices for the stress check
    found = devices.mos_devices(where.netlist)
    oscillator = {device.path for device in devices.oscillator(found)}
    nodes = sorted({devices.vector(node) for device in found for node in device.nodes.values() if node != "0"})
    vddl = corner_value("VDDL")

    # Long runs at the found codes, the band edges without the stress nodes
    codes = search(where)
    jobs = [carrier_job(f"long_{name}", GOALS[name].high_range, *codes[name], stop=LONG_STOP,
                        nodes=() if name in EDGES else nodes) for name in GOALS]
    result, tables = {}, {}
    for job, name, (t, values) in zip(jobs, GOALS, simulate(jobs, where)):
        result[name] = carrier(t, values, LONG_STOP - 50e-9, LONG_STOP)
        result[name]["code"] = list(codes[name])
        if name in RANGES:
            tables[name] = stress(t, values, job.vectors, found, vddl)
            result[name]["stress"] = tables[name]
    result["vectors"] = list(jobs[0].vectors)
    (where.folder / "carrier.json").write_text(json.dumps(result, indent=1))
    for name in GOALS:
        print(f"{name} at coarse {codes[name][0]}, fine {codes[name][1]}: {result[name]['f_ghz']:.4f} GHz, "
              f"{result[name]['pout_dbm']:.2f} dBm, {result[name]['efficiency_pct']:.2f} %", file=sys.stderr)

    # Worst stress of both ranges
    worst = thin_oxide_stress(tables, oscillator)
    for pair, (device, value) in worst.items():
        print(f"worst {pair}: {value:.3f} V at {device}", file=sys.stderr)
    return figures(result, worst)


if __name__ == "__main__":
    main(bench)
