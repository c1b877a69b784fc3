import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem"
XSCHEMRC = SCHEMATICS / "xschemrc"
REFERENCE = Path(__file__).parent / "cases" / "leaves_reference.spice"
CELLS = ["dcopa", "coarse_bank", "fine_bank", "gate_bias", "range_switch"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")
FORBIDDEN = re.compile(r"^\.(include|inc|lib|end|control|param|option|options|global)\b")
XSCHEM_ERRORS = re.compile(r"symbol not found|error|can ?not|couldn't", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        return text
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return float(f"{number:.9g}")


def engineering(number):
    if isinstance(number, str):
        return number
    if number == 0:
        return "0"
    for suffix in ["t", "g", "meg", "k", "", "m", "u", "n", "p", "f", "a"]:
        scale = SCALE.get(suffix, 1.0)
        if abs(number) >= scale:
            break
    return f"{number / scale:.6g}{suffix}"


def parse(text, source):
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        if FORBIDDEN.match(line):
            raise NetlistError(f"{source}: line '{line}' breaks concatenation of the leaf netlists")
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {fields[1]} opens inside {current}")
            current = fields[1]
            if current in cells:
                raise NetlistError(f"{source}: .subckt {current} appears twice")
            cells[current] = {"ports": fields[2:], "devices": Counter()}
        elif fields[0] == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            current = None
        elif fields[0].startswith("x"):
            if current is None:
                raise NetlistError(f"{source}: device outside a .subckt: {line}")
            words = [f for f in fields[1:] if "=" not in f]
            pairs = [f.split("=", 1) for f in fields[1 + len(words):]]
            if len(words) < 2 or any(len(pair) != 2 for pair in pairs):
                raise NetlistError(f"{source}: unparsed device line: {line}")
            params = tuple(sorted(((key, value(val)) for key, val in pairs), key=lambda pair: pair[0]))
            cells[current]["devices"][(words[-1], tuple(words[:-1]), params)] += 1
        else:
            raise NetlistError(f"{source}: unparsed line: {line}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current} has no .ends")
    return cells


def differences(netlisted, reference):
    found = []
    if netlisted["ports"] != reference["ports"]:
        found.append(f"ports {' '.join(netlisted['ports'])} instead of {' '.join(reference['ports'])}")
    for device, count in (reference["devices"] - netlisted["devices"]).items():
        found.append(f"missing {count} x {describe(device)}")
    for device, count in (netlisted["devices"] - reference["devices"]).items():
        found.append(f"extra {count} x {describe(device)}")
    return found


def describe(device):
    model, nodes, params = device
    return f"{' '.join(nodes)} {model} " + " ".join(f"{key}={engineering(val)}" for key, val in params)


def netlist(cell, folder, schematics=SCHEMATICS):
    schematic = schematics / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)

    target = Path(folder) / f"{cell}.spice"
    target.unlink(missing_ok=True)
    # Run with -r so that xschem keeps stdout and stderr open and its messages can be checked.
    command = ["xschem", "-r", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", "set undo_type memory", "-o", str(folder), "-N", target.name, str(schematic)]
    run = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=120)
    messages = run.stdout + run.stderr
    if run.returncode != 0:
        raise NetlistError(f"xschem exited {run.returncode} on {cell}:\n{messages}")
    errors = [line for line in messages.splitlines() if XSCHEM_ERRORS.search(line)]
    if errors:
        raise NetlistError(f"xschem reported on {cell}:\n" + "\n".join(errors))
    if not target.is_file() or target.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist for {cell}:\n{messages}")
    return target.read_text()


@pytest.fixture(scope="module")
def reference():
    if not REFERENCE.is_file():
        pytest.fail(f"reference netlist {REFERENCE} is missing")
    cells = parse(REFERENCE.read_text(), REFERENCE.name)
    assert sorted(cells) == sorted(CELLS), f"reference holds {sorted(cells)}"
    return cells


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("xschem")


# Leaf cells against the reference

@pytest.mark.parametrize("cell", CELLS)
def test_leaf_netlist_matches_reference(cell, reference, folder):
    try:
        text = netlist(cell, folder)
        cells = parse(text, f"{cell}.spice")
    except NetlistError as error:
        pytest.fail(str(error))
    assert list(cells) == [cell], f"{cell}.spice holds subcircuits {list(cells)}, expected only {cell}"

    found = differences(cells[cell], reference[cell])
    assert not found, f"{cell} differs from the reference:\n" + "\n".join(found)


# The comparison itself

def reference_text(cell):
    text = REFERENCE.read_text()
    start = text.index(f".subckt {cell} ")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


def compare(text, reference, cell):
    return differences(parse(text, "edited")[cell], reference[cell])


def test_reference_matches_itself(reference):
    for cell in CELLS:
        assert compare(reference_text(cell), reference, cell) == []


def test_equal_values_in_other_units_match(reference):
    text = reference_text("range_switch").replace("w=0.5u l=60u", "w=500n l=60e-6")
    assert compare(text, reference, "range_switch") == []


def test_swapped_nodes_are_flagged(reference):
    text = reference_text("dcopa").replace("XM1 drain gate source", "XM1 source gate drain")
    found = compare(text, reference, "dcopa")
    assert any(line.startswith("missing 1 x drain gate source vss") for line in found)
    assert any(line.startswith("extra 1 x source gate drain vss") for line in found)


def test_changed_value_is_flagged(reference):
    text = reference_text("gate_bias").replace("ps=10.68u pd=10.68u", "ps=10.68u pd=10.7u")
    assert len(compare(text, reference, "gate_bias")) == 2


def test_merged_units_are_flagged(reference):
    text = reference_text("coarse_bank").replace("XU1A gate n1 cap_cmim w=6.25u l=6.25u m=1",
                                                 "XU1A gate n1 cap_cmim w=6.25u l=6.25u m=2")
    text = text.replace("XU1B gate n1 cap_cmim w=6.25u l=6.25u m=1\n", "")
    assert len(compare(text, reference, "coarse_bank")) == 2


def test_port_order_is_flagged(reference):
    text = reference_text("fine_bank").replace("f4 f3 f2 f1 f0", "f0 f1 f2 f3 f4")
    assert compare(text, reference, "fine_bank") == [
        "ports gate vss vdd f0 f1 f2 f3 f4 instead of gate vss vdd f4 f3 f2 f1 f0"]


def test_end_line_is_refused():
    with pytest.raises(NetlistError, match="breaks concatenation"):
        parse(reference_text("dcopa") + ".end\n", "edited")


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no schematic"):
        netlist("dcopa", tmp_path, schematics=tmp_path)


def test_missing_xschem_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="not on PATH"):
        netlist("dcopa", tmp_path)


def test_unknown_symbol_is_refused(tmp_path):
    schematic = (SCHEMATICS / "range_switch.sch").read_text()
    (tmp_path / "range_switch.sch").write_text(schematic.replace("sg13g2_pr/cap_cmim.sym", "nokit/cap_cmim.sym"))
    with pytest.raises(NetlistError, match="(?i)symbol not found"):
        netlist("range_switch", tmp_path, schematics=tmp_path)
