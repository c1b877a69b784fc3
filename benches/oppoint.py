"""Operating-point table of the oscillator transistor, typical and slow_cold, both ranges."""

import json
import os
import shutil
from pathlib import Path

import numpy as np

from benches.carrier import TARGET
from benches.runner import (ROOT, Corner, Job, admittance_job, carrier, carrier_job, cpu_records, resonance,
                            simulate)
from intank import measure

# Runs outside signoff, so it names the kit's corner libraries itself
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CORNERS = {
    "typical": dict(process="tt", res="res_typ", cap="cap_typ", temp=27, vdd=0.50, vddl=1.2),
    "slow_cold": dict(process="ss", res="res_wcs", cap="cap_wcs", temp=-20, vdd=0.45, vddl=1.08),
}
RANGES = {"high": 1, "low": 0}
DEVICE = "@n.xip.xcore.xosc.xm1.nsg13_lv_nmos"
STOP = 100e-9


def header(name, corner, folder):
    lines = [f".lib {PDK}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {PDK}/cornerRES.lib {corner['res']}",
             f".lib {PDK}/cornerCAP.lib {corner['cap']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             f".param vddl={corner['vddl']}"]
    path = folder / f"header_{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def code_for_target(where, high_range):
    """Code whose small-signal carrier is nearest the target, over coarse codes at three fine codes."""
    codes = [(coarse, fine) for coarse in range(16) for fine in (0, 16, 31)]
    jobs = [admittance_job(f"op_ac_r{high_range}_c{coarse}_f{fine}", high_range, coarse, fine)
            for coarse, fine in codes]
    frequencies = [resonance(f, values)[0] for f, values in simulate(jobs, where)]
    return codes[int(np.argmin(np.abs(np.array(frequencies) - TARGET)))]


def rest_jobs(high_range, code):
    """Gate admittance and rest gm at the reference voltage and 0.1 V below it."""
    jobs = []
    for vref in (1.2, 1.1):
        change = [f"alter vref dc={vref}"]
        admittance = admittance_job(f"op_ac_r{high_range}_{vref}", high_range, *code)
        admittance.analysis = change + admittance.analysis
        rest = Job(f"op_rest_r{high_range}_{vref}", dict(admittance.params),
                   {"gm": f"{DEVICE}[gm]", "ids": f"{DEVICE}[ids]"}, change + ["tran 1p 2p"])
        jobs += [admittance, rest]
    return jobs


def critical_gm(results):
    """gm at which the gate conductance, linear in gm between the two rest points, crosses zero."""
    (f1, y1), (_, rest1), (f2, y2), (_, rest2) = results
    g1, g2 = resonance(f1, y1)[1], resonance(f2, y2)[1]
    gm1, gm2 = rest1["gm"][0], rest2["gm"][0]
    return gm1 - g1 * (gm2 - gm1) / (g2 - g1)


def cpu_seconds(where, name):
    for job, seconds in cpu_records(where.folder):
        if job == name:
            return seconds
    raise FileNotFoundError(f"no CPU time recorded for {name}")


def table(rows):
    heads = ["Corner", "Range", "Code", "Carrier (GHz)", "Rest current (mA)", "Peak current (mA)",
             "Fundamental current (mA)", "Gate swing (V)", "Source swing (V)", "Drain swing (V)",
             "Vds at current peak (V)", "Rest gm (mS)", "Critical gm (mS)"]
    cells = [[row["corner"], row["range"], "{}/{}".format(*row["code"]), f"{row['f_ghz']:.3f}", f"{row['rest_ma']:.2f}",
              f"{row['peak_ma']:.1f}", f"{row['fundamental_ma']:.2f}", f"{row['gate_v']:.3f}",
              f"{row['source_v']:.3f}", f"{row['drain_v']:.3f}", f"{row['vds_at_peak_v']:.3f}",
              f"{row['gm_ms']:.1f}", f"{row['critical_gm_ms']:.1f}"] for row in rows]
    widths = [max(len(head), *(len(cell[i]) for cell in cells)) for i, head in enumerate(heads)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(head.ljust(width) for head, width in zip(heads, widths)), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.append(rule)
    return "\n".join(lines)


def main():
    folder = ROOT / "build" / "oppoint"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = ROOT / "build" / "netlist" / "intank_core.spice"
    rows = []
    for name, settings in CORNERS.items():
        where = Corner(name, settings["vdd"], header(name, settings, folder), netlist, folder / name, settings["temp"])
        for range_name, high_range in RANGES.items():
            code = code_for_target(where, high_range)
            job = carrier_job(f"op_{range_name}", high_range, *code, stop=STOP)
            job.vectors.update({"ids": f"{DEVICE}[ids]", "vds": f"{DEVICE}[vds]"})
            (t, values), *small = simulate([job] + rest_jobs(high_range, code), where)
            rest = small[1][1]
            span = (STOP - 40e-9, STOP)
            figures = carrier(t, values, *span)
            f0 = figures["f_ghz"] * 1e9
            time_window, current = measure.window(t, values["ids"], *span)
            _, vds = measure.window(t, values["vds"], *span)

            def swing(node):
                return measure.harmonics(time_window, measure.window(t, values[node], *span)[1], f0, 1)[0]

            peak = int(np.argmax(current))
            rows.append({
                "corner": name, "range": range_name, "code": list(code), "f_ghz": f0 / 1e9,
                "rest_ma": rest["ids"][0] * 1e3, "gm_ms": rest["gm"][0] * 1e3,
                "peak_ma": current[peak] * 1e3, "vds_at_peak_v": vds[peak],
                "fundamental_ma": measure.harmonics(time_window, current, f0, 1)[0] * 1e3,
                "gate_v": swing("gate"), "source_v": swing("source"), "drain_v": swing("drain"),
                "critical_gm_ms": critical_gm(small) * 1e3,
                "pout_dbm": figures["pout_dbm"], "pdc_mw": figures["pdc_mw"],
                "transient_cpu_s": cpu_seconds(where, job.name),
            })
    (folder / "oppoint.json").write_text(json.dumps(rows, indent=1))
    text = ("..\n   Generated by `make oppoint` (benches/oppoint.py) from the schematic netlist.\n\n"
            + table(rows) + "\n")
    (ROOT / "doc" / "operating_point_table.rst").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
