"""MOS devices of the IP and the simulator's names of their terminal nodes, from the netlists."""

import re
from dataclasses import dataclass
from pathlib import Path

from benches.runner import ROOT, BenchError

MOS = re.compile(r"^sg13_(lv|hv)_([np])mos$")
GROUND = {"0", "gnd", "vss!", "gnd!"}
TOP = "xip"


@dataclass
class Device:
    path: str
    model: str
    nodes: dict

    @property
    def channel(self):
        return MOS.match(self.model).group(2)

    @property
    def thin(self):
        return MOS.match(self.model).group(1) == "lv"


def logical_lines(text):
    """Lines of a SPICE file with continuations joined, comments dropped and names in lower case."""
    lines = []
    for raw in text.splitlines():
        stripped = re.split(r"\s\$", raw)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def instance(line):
    """Name, nodes and model or subcircuit of an X or M line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise BenchError(f"instance line too short: {line!r}")
    return words[0], words[1:-1], words[-1]


def read(paths):
    """Subcircuits {name: (ports, instances)} and the top-level instances of the files.

    The first file to define a subcircuit keeps it, so the netlist under test comes first.
    """
    subcircuits, top, current = {}, [], None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is None:
                    raise BenchError(f"{path}: .ends with no .subckt")
                subcircuits.setdefault(current[0], (current[1], current[2]))
                current = None
            elif words[0][0] in "xm":
                (current[2] if current else top).append(instance(line))
    return subcircuits, top


def expand(subcircuits, name, path, connections, found):
    ports, instances = subcircuits[name]
    if len(ports) != len(connections):
        raise BenchError(f"{path} connects {len(connections)} nodes to {name}, which has {len(ports)} ports")
    mapping = dict(zip(ports, connections))

    def node(net):
        if net in GROUND:
            return "0"
        return mapping.get(net, f"{path}.{net}")

    for label, nets, model in instances:
        nets = [node(net) for net in nets]
        if MOS.match(model):
            if len(nets) != 4:
                raise BenchError(f"{path}.{label}: a MOS device needs 4 nodes, has {len(nets)}")
            found.append(Device(f"{path}.{label}", model, dict(zip("dgsb", nets))))
        elif label.startswith("x") and model in subcircuits:
            expand(subcircuits, model, f"{path}.{label}", nets, found)
        elif re.search(r"mos|fet", model):
            raise BenchError(f"{path}.{label}: {model} looks like a transistor but is neither the kit's MOS nor a known subcircuit")


def mos_devices(netlist):
    """Every MOS device under the fixture's IP instance, with its d, g, s and b nodes as ngspice names them."""
    files = [Path(netlist), *sorted((ROOT / "ip").glob("*.spice")), ROOT / "benches" / "fixture.spice"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    subcircuits, top = read(files)
    placed = [item for item in top if item[0] == TOP]
    if len(placed) != 1:
        raise BenchError(f"benches/fixture.spice places {len(placed)} instances named {TOP}")
    _, nets, model = placed[0]
    if model not in subcircuits:
        raise BenchError(f"the IP subcircuit {model} is in none of {[str(path) for path in files]}")
    found = []
    expand(subcircuits, model, TOP, nets, found)
    if not found:
        raise BenchError(f"no MOS device under {TOP}")
    return found


def oscillator(devices):
    """The oscillator transistor: the device from the core's drain pin to its source pin, gated by its gate pin."""
    pins = {f"{TOP}.{name}" for name in ("drain", "gate", "source")}
    chosen = [device for device in devices
              if device.nodes["g"] == f"{TOP}.gate" and {device.nodes["d"], device.nodes["s"]} == pins - {f"{TOP}.gate"}]
    if not chosen:
        raise BenchError("no device runs from the drain to the source pin with its gate on the gate pin")
    return chosen


def vector(node):
    return f"v({node})"
