import pytest

from benches import records

HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
CARRIER = "High range carrier set by code for the 2.44 GHz rows"
LOW = "Low range output power into 50 ohm at 2.44 GHz"


def summary(tmp_path, lines):
    path = tmp_path / "table.md"
    path.write_text("\n".join(HEADER + lines) + "\n")
    return path


def test_table_rows_keep_value_unit_and_status(tmp_path):
    path = summary(tmp_path, [f"| {CARRIER} | at least 2.435 | 2.439 | GHz | cross_ff_cold | 2.439 | 2.439 | met |",
                              f"| {LOW} | at least -12 | -7.8353 | dBm | cross_ff_cold | -7.8353 | -7.8353 | missed |"])
    found, reason = records.table_rows(path)
    assert reason == ""
    assert found == [{"about": CARRIER, "value": "2.439", "unit": "GHz", "status": "met"},
                     {"about": LOW, "value": "-7.8353", "unit": "dBm", "status": "missed"}]


def test_a_table_without_rows_gives_no_figures(tmp_path):
    found, reason = records.table_rows(summary(tmp_path, []))
    assert found is None
    assert "lists no row" in reason


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(SystemExit, match="line of 6 cells"):
        records.table_rows(summary(tmp_path, [f"| {CARRIER} | at least 2.435 | 2.439 | GHz | cross_ff_cold | 2.439 |"]))


def test_page_lists_misses_failed_runs_and_netlists():
    rows = [{"about": LOW, "value": "-7.8353", "unit": "dBm", "status": "missed"}]
    cases = [("cross_ff_cold, carrier", "signoff sim one", rows, "", ["intank_core.spice"]),
             ("cross_ss_hot, carrier", "signoff sim two", None, "timestep too small", [])]
    text, failed = records.page("Crossings", ["Intro."], cases, "benches/crossings.toml", [])
    assert failed
    line = next(line for line in text.splitlines() if line.startswith("cross_ff_cold, carrier"))
    assert line.split() == ["cross_ff_cold,", "carrier", "pout_low", "-7.8353", "dBm", "at", "least", "-12,", "at",
                            "most", "-8", "missed"]
    assert "- cross_ss_hot, carrier: ``signoff sim two`` ended with: timestep too small" in text
    assert "- cross_ff_cold, carrier: ``signoff sim one``, netlist intank_core.spice" in text
    assert "- cross_ss_hot, carrier: ``signoff sim two``, netlist none" in text
