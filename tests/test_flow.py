import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURES = ROOT / "benches" / "flow" / "figures.py"
CORNERS = ["slow_1p08V_125C", "fast_1p32V_m40C"]


def figures(report, route=CASES / "flow_route.json", corners=CORNERS):
    return subprocess.run([sys.executable, str(FIGURES), str(report), str(route), *corners],
                          capture_output=True, text=True)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def variant(tmp_path, old, new):
    report = tmp_path / "report.log"
    text = (CASES / "flow_report.log").read_text()
    assert old in text
    report.write_text(text.replace(old, new))
    return report


# Figures of a whole report

def test_figures_of_a_report():
    result = figures(CASES / "flow_report.log")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["setup_slack_ns"] == "23.5364"
    assert values["hold_slack_ns"] == "0.1488"
    assert values["violations"] == "0"
    assert values["hold_slack_slow_1p08V_125C_ns"] == "0.3898"
    assert values["port_hold_slack_fast_1p32V_m40C_ns"] == "0.1488"
    assert len(values) == 3 + 4 * len(CORNERS)


def test_violations_add_drc_and_antennas(tmp_path):
    report = variant(tmp_path, "FLOW antenna 0", "FLOW antenna 2")
    route = tmp_path / "route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    result = figures(report, route)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["violations"] == "5"


# Refused reports

def test_garbled_slack_line_fails():
    result = figures(CASES / "flow_report_garbled.log")
    assert result.returncode == 1
    assert "garbled fast_1p32V_m40C hold line" in result.stderr
    assert result.stdout == ""


def test_missing_slack_line_fails():
    result = figures(CASES / "flow_report_missing.log")
    assert result.returncode == 1
    assert "no fast_1p32V_m40C hold line" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("old, new, message", [
    ("FLOW slow_1p08V_125C setup 23.5364", "FLOW slow_1p08V_125C setup 1000000000000000019884624838656.0000",
     "garbled slow_1p08V_125C setup"),
    ("FLOW slow_1p08V_125C setup 23.5364", "FLOW slow_1p08V_125C setup 23.53.64", "garbled slow_1p08V_125C setup"),
    ("FLOW slow_1p08V_125C setup 23.5364", "FLOW slow_1p08V_125C setup", "no slow_1p08V_125C setup line"),
    ("FLOW slow_1p08V_125C port_hold 0.3898", "FLOW slow_1p08V_125C port_hold 0.3898 ns", "garbled line"),
    ("FLOW slow_1p08V_125C hold 0.3898", "FLOW slow_1p08V_125C hold 0.3898\nFLOW slow_1p08V_125C hold 0.5",
     "two slow_1p08V_125C hold lines"),
    ("FLOW antenna 0", "", "no antenna line"),
    ("FLOW antenna 0", "FLOW antenna -1", "garbled antenna line"),
])
def test_refused_report_lines(tmp_path, old, new, message):
    result = figures(variant(tmp_path, old, new))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_report_cut_short_by_a_crash_fails(tmp_path):
    lines = (CASES / "flow_report.log").read_text().splitlines()
    report = tmp_path / "report.log"
    report.write_text("\n".join(lines[:6] + ["Signal 11 received"]) + "\n")
    result = figures(report)
    assert result.returncode == 1
    assert "no slow_1p08V_125C port_setup line" in result.stderr


def test_corner_missing_from_the_report_fails():
    result = figures(CASES / "flow_report.log", corners=CORNERS + ["typ_1p20V_25C"])
    assert result.returncode == 1
    assert "no typ_1p20V_25C setup line" in result.stderr


def test_corner_not_asked_for_fails():
    result = figures(CASES / "flow_report.log", corners=CORNERS[:1])
    assert result.returncode == 1
    assert "unexpected lines" in result.stderr


@pytest.mark.parametrize("text, message", [
    (None, "no routing DRC count"),
    ("{}", "no routing DRC count"),
    ("{\"detailedroute__route__drc_errors\": ", "no routing DRC count"),
    ("{\"detailedroute__route__drc_errors\": 1.5}", "garbled routing DRC count"),
])
def test_refused_route_metrics(tmp_path, text, message):
    route = tmp_path / "route.json"
    if text is not None:
        route.write_text(text)
    result = figures(CASES / "flow_report.log", route)
    assert result.returncode == 1
    assert message in result.stderr


# Flow script with stand-ins

FAKE_MAKE = """#!/usr/bin/env bash
for argument in "$@"; do
    case $argument in WORK_HOME=*) work=${argument#WORK_HOME=} ;; esac
done
mkdir -p "$work/results/ihp-sg13g2/intank_seq/base" "$work/logs/ihp-sg13g2/intank_seq/base"
touch "$work/results/ihp-sg13g2/intank_seq/base/6_final.odb" "$work/results/ihp-sg13g2/intank_seq/base/6_final.spef"
cp "$FAKE_ROUTE" "$work/logs/ihp-sg13g2/intank_seq/base/5_2_route.json"
"""

FAKE_OPENROAD = """#!/usr/bin/env bash
cat "$FAKE_REPORT"
"""


def run_flow(tmp_path, report):
    tree = tmp_path / "tree"
    (tree / "benches" / "flow").mkdir(parents=True)
    for name in ("run.sh", "figures.py"):
        shutil.copy(ROOT / "benches" / "flow" / name, tree / "benches" / "flow" / name)
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(flow_home),
                       FAKE_REPORT=str(report), FAKE_ROUTE=str(CASES / "flow_route.json"))
    return subprocess.run(["bash", str(tree / "benches" / "flow" / "run.sh")], capture_output=True, text=True,
                          env=environment)


def test_flow_script_prints_the_figures(tmp_path):
    result = run_flow(tmp_path, CASES / "flow_report.log")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["hold_slack_ns"] == "0.1488"
    assert values["setup_slack_fast_1p32V_m40C_ns"] == "24.4044"


@pytest.mark.parametrize("case, message", [
    ("flow_report_garbled.log", "garbled fast_1p32V_m40C hold line"),
    ("flow_report_missing.log", "no fast_1p32V_m40C hold line"),
])
def test_flow_script_fails_on_a_bad_report(tmp_path, case, message):
    result = run_flow(tmp_path, CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "flow: no figures from" in result.stderr
    assert result.stdout == ""
