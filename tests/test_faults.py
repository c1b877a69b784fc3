"""Each planted slip in tests/faults/ makes the test written for it fail, on a copy of its module."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import test_measure
import test_model

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"


def planted(tmp_path, monkeypatch, patch, module):
    """The module at path module, loaded from a copy under tmp_path with the patch applied."""
    original = ROOT / module
    copy = tmp_path / module
    copy.parent.mkdir(parents=True)
    shutil.copyfile(original, copy)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                    "-d", str(tmp_path), "-i", str(FAULTS / patch)], check=True, capture_output=True)
    assert copy.read_text() != original.read_text()

    # Registered before it runs, because dataclasses look their module up by name
    spec = importlib.util.spec_from_file_location(f"planted_{copy.stem}", copy)
    loaded = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, spec.name, loaded)
    spec.loader.exec_module(loaded)
    return loaded


def failures(test, cases):
    """Cases in which the test fails an assertion."""
    failed = []
    for case in cases:
        try:
            test(*case)
        except AssertionError:
            failed.append(case)
    return failed


def test_supply_gains_of_the_up_step_alone_fail(tmp_path, monkeypatch):
    model = planted(tmp_path, monkeypatch, "supply_gains_up_only.patch", "intank/model.py")
    monkeypatch.setattr(test_model, "model", model)
    cases = [(name,) for name in test_model.PUSHING_ORDERS]
    failed = failures(test_model.test_supply_gains_keep_the_larger_slope_of_either_step, cases)
    assert ("down_larger",) in failed
    assert failures(test_model.test_supply_spur_of_a_record_whose_down_step_dominates, [()])


def test_settle_time_from_the_peak_fails(tmp_path, monkeypatch):
    measure = planted(tmp_path, monkeypatch, "settle_from_peak.patch", "intank/measure.py")
    monkeypatch.setattr(test_measure, "settle_time", measure.settle_time)
    assert failures(test_measure.test_settle_time_of_an_overshooting_envelope, [()])
