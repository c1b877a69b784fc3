"""Carrier bench: each range tuned to 2.44 GHz by code, then one long run for its figures."""

import json
import sys

from benches import devices
from benches.runner import (BenchError, admittance_job, carrier, carrier_job, corner_value, main, resonance,
                            simulate)
from intank import measure

TARGET = 2.44e9
TOLERANCE = 2e6
SEARCH_STOP = 30e-9
SEARCH_READ = 12e-9
LONG_STOP = 150e-9
RANGES = {"high": 1, "low": 0}


def small_signal(where, high_range, codes):
    jobs = [admittance_job(f"ac_r{high_range}_c{coarse}_f{fine}", high_range, coarse, fine) for coarse, fine in codes]
    return {code: resonance(f, values)[0] for code, (f, values) in zip(codes, simulate(jobs, where))}


def start_codes(where, ranges):
    """Coarse code nearest the target at mid fine, the fine step there and the fine codes in a coarse step.

    All come from the gate admittance.
    """
    mid = {name: small_signal(where, high_range, [(coarse, 16) for coarse in range(16)])
           for name, high_range in ranges.items()}
    chosen = {name: min(range(16), key=lambda coarse: abs(mid[name][(coarse, 16)] - TARGET))
              for name in ranges}
    ends = {name: small_signal(where, ranges[name], [(chosen[name], 0), (chosen[name], 31)]) for name in ranges}
    step = {name: (ends[name][(chosen[name], 0)] - ends[name][(chosen[name], 31)]) / 31 for name in ranges}
    per_coarse = {}
    for name in ranges:
        neighbour = chosen[name] + 1 if chosen[name] < 15 else chosen[name] - 1
        coarse_step = abs(mid[name][(chosen[name], 16)] - mid[name][(neighbour, 16)])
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


def next_code(tried, step, per_coarse):
    """Code expected at the target: from the fine step of the admittance runs after one transient, by
    the secant through the two transients nearest the target after that.

    Where a coarse step is not per_coarse fine steps, two codes a coarse and a fine step apart can
    give nearly the same carrier, and a secant flatter than a quarter of the fine step falls back
    to the fine step.
    """
    points = sorted(tried.items(), key=lambda item: abs(item[1] - TARGET))
    (code, measured) = points[0]
    index = code_index(code, per_coarse)
    slope = -step
    if len(points) > 1:
        other, other_measured = points[1]
        span = index - code_index(other, per_coarse)
        if span and (measured - other_measured) / span < -step / 4:
            slope = (measured - other_measured) / span
    return code_at(index + (TARGET - measured) / slope, per_coarse, code[0])


def search(where, ranges=RANGES):
    """Codes that tune each range nearest the target, by at most six kicked transients.

    Each transient is read over its last 12 ns, which start 17 ns after the kick, where its carrier
    lies within 0.2 MHz of a 150 ns run started from en. The admittance runs start the search only:
    the large-signal carrier lies up to 100 MHz from their resonance at fast_hot, and a coarse step
    in large signal is not the number of fine steps that they give.
    """
    coarse, step, per_coarse = start_codes(where, ranges)
    codes = {name: (coarse[name], 16) for name in ranges}
    tried = {name: {} for name in ranges}
    for attempt in range(6):
        running = [name for name in ranges if codes[name] not in tried[name]]
        if not running:
            break
        jobs = [carrier_job(f"search{attempt}_{name}", ranges[name], *codes[name], stop=SEARCH_STOP, kicked=True)
                for name in running]
        for name, (t, values) in zip(running, simulate(jobs, where)):
            tried[name][codes[name]] = carrier(t, values, SEARCH_STOP - SEARCH_READ, SEARCH_STOP)["f_ghz"] * 1e9
        for name in ranges:
            if min(abs(f - TARGET) for f in tried[name].values()) > TOLERANCE:
                codes[name] = next_code(tried[name], step[name], per_coarse[name])
    return {name: min(tried[name], key=lambda code: abs(tried[name][code] - TARGET)) for name in ranges}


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
    """The high range's figures, the low range's power and efficiency, the worse range's wire current and stress."""
    high, low = result["high"], result["low"]
    if abs(low["f_ghz"] * 1e9 - TARGET) > 5e6:
        raise BenchError(f"low range reached {low['f_ghz']:.4f} GHz, not 2.44 GHz")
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
        "vdd_wire_ma": max(high["vdd_wire_ma"], low["vdd_wire_ma"]),
        **{f"stress_{pair}_v": value for pair, (_, value) in worst.items()},
    }


def bench(where):
    # Devices for the stress check
    found = devices.mos_devices(where.netlist)
    oscillator = {device.path for device in devices.oscillator(found)}
    nodes = sorted({devices.vector(node) for device in found for node in device.nodes.values() if node != "0"})
    vddl = corner_value("VDDL")

    # Long runs at the found codes
    codes = search(where)
    jobs = [carrier_job(f"long_{name}", RANGES[name], *codes[name], stop=LONG_STOP, nodes=nodes) for name in RANGES]
    result, tables = {}, {}
    for job, name, (t, values) in zip(jobs, RANGES, simulate(jobs, where)):
        result[name] = carrier(t, values, LONG_STOP - 50e-9, LONG_STOP)
        result[name]["code"] = list(codes[name])
        tables[name] = stress(t, values, job.vectors, found, vddl)
        result[name]["stress"] = tables[name]
    result["vectors"] = list(jobs[0].vectors)
    (where.folder / "carrier.json").write_text(json.dumps(result, indent=1))
    for name in RANGES:
        print(f"{name} range at coarse {codes[name][0]}, fine {codes[name][1]}", file=sys.stderr)

    # Worst stress of both ranges
    worst = thin_oxide_stress(tables, oscillator)
    for pair, (device, value) in worst.items():
        print(f"worst {pair}: {value:.3f} V at {device}", file=sys.stderr)
    return figures(result, worst)


if __name__ == "__main__":
    main(bench)
