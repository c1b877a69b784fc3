"""Tail reference bench: low-range tail current at rest, the reference's loop margin and its start from all off."""

import dataclasses
import json
import re

import numpy as np

from benches.runner import BenchError, Job, flat, inner, main, rest_settings, simulate
from intank.reference import double_injection, phase_margin, settle_time

CODE = (8, 16)
BIAS_EDGE = 1e-6
COUNT = 16e-6
BAND = 0.05


def tail_current(where):
    return f"@n.{inner(where, 'xrange.xmt')}.nsg13_lv_nmos[ids]"


def rest_vectors(where):
    return {
        "tail": tail_current(where),
        "mirror": f"@n.{inner(where, 'xbias.xmm')}.nsg13_lv_nmos[ids]",
        "header": f"@n.{inner(where, 'xbias.xsm')}.nsg13_lv_pmos[ids]",
        "tail_v": "v(xip.tail)",
        "sense": f"v({inner(where, 'xbias.sense')})",
        "setpoint": f"v({inner(where, 'xbias.rs')})",
        "nbias": f"v({inner(where, 'nbias')})",
        "iref": "i(Vref)",
        "ivddl": "i(Vvddl)",
    }


def held(high_range):
    """Fixture settings with en low throughout, so the tank is held as during the sequencer's count."""
    settings = rest_settings(high_range, *CODE)
    settings.update(enable_at_start=0, enable_time=1)
    return settings


def rest_job(where, name, high_range):
    return Job(name, held(high_range), rest_vectors(where), ["tran 1n 10n"])


def probed(where):
    """A copy of the netlist with a loop probe between sense and the amplifier's input MA."""
    text = where.netlist.read_text()
    cell, prefix = ("intank_core", "xbias_") if flat(where.netlist) else ("gate_bias", "")
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError(f"{where.netlist} has no {cell} subcircuit")
    body = block.group(0)
    lines = body.splitlines()
    inputs = [i for i, line in enumerate(lines) if re.match(rf"{prefix}XMA\s+\S+\s+{prefix}sense\s", line, re.IGNORECASE)]
    if len(inputs) != 1:
        raise BenchError(f"{cell} in {where.netlist} has {len(inputs)} amplifier inputs {prefix}XMA on sense, not 1")
    i = inputs[0]
    fields = lines[i].split()
    fields[2] = f"{prefix}loopgate"
    lines[i:i + 1] = [" ".join(fields), f"Vloop {prefix}loopgate {prefix}sense dc 0 ac 0",
                      f"Iloop 0 {prefix}loopgate dc 0 ac 0"]
    path = where.folder / "probed.spice"
    where.folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(body, "\n".join(lines)))
    return dataclasses.replace(where, netlist=path)


def loop_job(where):
    """Middlebrook's voltage then current injection at MA's gate, the loop at its rest point."""
    scope = "xip.xcore" if flat(where.netlist) else "xip.xcore.xbias"
    probe, sense, gate = f"{scope}.vloop", inner(where, "xbias.sense"), inner(where, "xbias.loopgate")
    vectors = {"tv_real": "tvr", "tv_imag": "tvi", "ti_real": "tir", "ti_imag": "tii"}
    analysis = [
        f"alter @v.{probe}[acmag]=1",
        "ac dec 40 10 10g",
        f"let tv = -v({sense})/v({gate})",
        f"alter @v.{probe}[acmag]=0",
        f"alter @i.{scope}.iloop[acmag]=1",
        "ac dec 40 10 10g",
        f"let through = i(v.{probe})",
        "let ti = through/(1 - through)",
        "let tvr = real(ac1.tv)",
        "let tvi = imag(ac1.tv)",
        "let tir = real(ti)",
        "let tii = imag(ti)",
    ]
    return Job("loop", rest_settings(0, *CODE), vectors, analysis)


def start_job(where):
    vectors = {"tail": tail_current(where), "iref": "i(Vref)", "ivddl": "i(Vvddl)"}
    return Job("start", held(0), vectors, [f"tran 10n {BIAS_EDGE + COUNT:g} 0 20n"],
               extra=[f".param bias_enable_time={BIAS_EDGE:g}"])


def bench(where):
    # Rest, start and loop runs
    jobs = [rest_job(where, "rest_low", 0), rest_job(where, "rest_high", 1), start_job(where)]
    (_, low), (_, high), (t, start) = simulate(jobs, where)
    probe = probed(where)
    (f, loop), = simulate([loop_job(probe)], probe)

    def rest(values, name):
        return float(np.mean(values[name]))

    tail = rest(low, "tail")
    if tail <= 0:
        raise BenchError(f"tail current at rest is {tail:.3g} A")
    gain = double_injection(loop["tv_real"] + 1j * loop["tv_imag"], loop["ti_real"] + 1j * loop["ti_imag"])
    crossover, margin = phase_margin(f, gain)
    settle = settle_time(t, start["tail"], BIAS_EDGE, BAND, tail)

    # Record of the tail reference
    before = t < BIAS_EDGE
    record = {
        "tail_ma": tail * 1e3,
        "mirror_ua": rest(low, "mirror") * 1e6,
        "mirror_ratio": tail / rest(low, "mirror"),
        "tail_v": rest(low, "tail_v"),
        "sense_v": rest(low, "sense"),
        "setpoint_v": rest(low, "setpoint"),
        "nbias_v": rest(low, "nbias"),
        "reference_vref_ua": abs(rest(low, "header")) * 1e6,
        "ip_vref_ua": -rest(low, "iref") * 1e6,
        "ip_vddl_ua": -rest(low, "ivddl") * 1e6,
        "high_range_reference_vref_ua": abs(rest(high, "header")) * 1e6,
        "high_range_nbias_v": rest(high, "nbias"),
        "off_vref_ua": -float(np.mean(start["iref"][before])) * 1e6,
        "off_vddl_ua": -float(np.mean(start["ivddl"][before])) * 1e6,
        "loop_dc_gain_db": float(20 * np.log10(abs(gain[0]))),
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": margin,
        "settle_us": settle * 1e6,
        "tail_at_count_end_ma": float(start["tail"][-1]) * 1e3,
    }
    (where.folder / "tailbias.json").write_text(json.dumps(record, indent=1))
    return {"tail_ma": record["tail_ma"], "tail_pm_deg": margin, "tail_settle_us": record["settle_us"]}


if __name__ == "__main__":
    main(bench)
