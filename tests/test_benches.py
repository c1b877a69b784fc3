from pathlib import Path

import numpy as np
import pytest

from benches import devices, post
from benches.runner import BenchError, spice_number
from intank.measure import MeasureError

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
    netlist.write_text((CASES / "core_flat.spice").read_text().replace("X6 xcoarse_n0 c0 vss vss", "X6 xcoarse_n0 c0 vss"))
    with pytest.raises(BenchError, match="needs 4 nodes"):
        devices.mos_devices(netlist)


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("0.5n", 0.5e-9), ("2e-09", 2e-9), ("10meg", 1e7), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_garble():
    with pytest.raises(BenchError):
        spice_number("n1")


# Start-up post

def write_record(folder, name, stop):
    t = np.linspace(0.0, stop, int(stop / 4e-12) + 1)
    en = np.clip((t - 2e-9) / 100e-12, 0, 1) * 1.08
    wave = 0.3 * np.sin(2 * np.pi * 2.36e9 * t) * (t > 2e-9)
    np.savetxt(folder / f"startup_{name}.txt", np.column_stack([t, wave, t, en, t, wave]), fmt="% .10e")


def test_startup_post_fails_on_a_short_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    for name in ("high", "low"):
        write_record(tmp_path, name, 90e-9)
    with pytest.raises(MeasureError, match="shorter than the limit"):
        post.startup()


def test_startup_post_leaves_out_the_noise_start_of_a_tank_that_never_grows(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    f = np.linspace(1.8e9, 3.2e9, 141)
    susceptance = 2 * np.pi * (f - 2.4e9) * 4e-12
    for name in ("high", "low"):
        write_record(tmp_path, name, 110e-9)
        np.savetxt(tmp_path / f"startup_{name}_ac.txt", np.column_stack([f, np.full_like(f, 3e-3), f, susceptance]),
                   fmt="% .10e")
    figures = post.startup()
    assert list(figures) == ["t90_ns"]
    assert "never grows" in capsys.readouterr().err


def test_startup_post_fails_without_its_noise_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    for name in ("high", "low"):
        write_record(tmp_path, name, 110e-9)
    with pytest.raises(MeasureError, match="cannot read"):
        post.startup()
