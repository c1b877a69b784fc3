"""Fold the per-finger transistors of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
OTHER_MODELS = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil"}
JUNCTIONS = ("ad", "as", "pd", "ps")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class FoldError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: '{text}' is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"line {number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


class Mos:
    def __init__(self, name, nets, model, params, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.where = where
        self.values = {}
        self.extra = OrderedDict()
        for key, value in params.items():
            if key in ("w", "l", "ng", "m") + JUNCTIONS:
                self.values[key] = number(value, where)
            else:
                self.extra[key] = value
        for key in ("w", "l") + JUNCTIONS:
            if key not in self.values:
                raise FoldError(f"{where}: {name} has no {key}")
        if self.values.get("m", 1.0) != 1.0:
            raise FoldError(f"{where}: {name} has m={params['m']}, which this fold does not take")
        for key in ("w", "l"):
            if self.values[key] <= 0:
                raise FoldError(f"{where}: {name} has {key} of {params[key]}")
        self.fingers = self.values.get("ng", 1.0)
        if self.fingers < 1 or self.fingers != int(self.fingers):
            raise FoldError(f"{where}: {name} has ng={params['ng']}")

    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        finger_width = self.values["w"] / self.fingers
        return (self.model, round(self.values["l"] * 1e12), round(finger_width * 1e12),
                self.gate, self.bulk, frozenset((self.drain, self.source)),
                tuple(self.extra.items()))

    def oriented(self, drain, source):
        """Junctions seen with the given drain and source."""
        if (self.drain, self.source) == (drain, source):
            return {key: self.values[key] for key in JUNCTIONS}
        if (self.source, self.drain) == (drain, source):
            return {"ad": self.values["as"], "as": self.values["ad"],
                    "pd": self.values["ps"], "ps": self.values["pd"]}
        raise FoldError(f"{self.where}: {self.name} does not join {drain} and {source}")


def parse_mos(fields, where):
    name = fields[0]
    params = OrderedDict()
    positional = []
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise FoldError(f"{where}: garbled parameter '{field}'")
            params[key.lower()] = value
        else:
            if params:
                raise FoldError(f"{where}: '{field}' follows the parameters")
            positional.append(field)
    if len(positional) != 5:
        raise FoldError(f"{where}: {name} needs four nets and a model")
    return Mos(name, positional[:4], positional[4], params, where)


def engineering(value, unit):
    return f"{value / SCALE[unit]:.10g}{unit}"


def folded_line(group, named=None):
    first = group[0]
    if named:
        name, drain, source = named
    else:
        name, drain, source = first.name, first.drain, first.source
        if drain == first.bulk:
            drain, source = source, drain

    total = {key: 0.0 for key in JUNCTIONS}
    for mos in group:
        for key, value in mos.oriented(drain, source).items():
            total[key] += value
    width = sum(mos.values["w"] for mos in group)
    fingers = sum(mos.fingers for mos in group)

    fields = [name, drain, first.gate, source, first.bulk, first.model,
              f"w={engineering(width, 'u')}", f"l={engineering(first.values['l'], 'u')}",
              f"ng={int(fingers)}",
              f"ad={engineering(total['ad'], 'p')}", f"as={engineering(total['as'], 'p')}",
              f"pd={engineering(total['pd'], 'u')}", f"ps={engineering(total['ps'], 'u')}"]
    extra = OrderedDict(first.extra)
    extra["pre_layout"] = "0"
    fields += [f"{key}={value}" for key, value in extra.items()]
    return " ".join(fields)


# Schematic devices

def schematic_devices(text, top):
    """MOS devices of the schematic's cell top, flattened as Magic names nets (x1/n becomes x1_n).

    Each is (path, drain, gate, source, bulk, model, w, l), the path joined the same way (xosc_xm1).
    """
    subckts = {}
    current = None
    for number_, line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = (fields[1].lower(), [net.lower() for net in fields[2:] if "=" not in net], [])
            subckts[current[0]] = current
        elif word == ".ends":
            current = None
        elif current and word[0] == "x":
            current[2].append((number_, [field.lower() for field in fields]))
    if top not in subckts:
        raise FoldError(f"the schematic has no .subckt {top}")

    found = []

    def expand(cell, prefix, nets):
        _, ports, lines = subckts[cell]
        mapping = dict(zip(ports, nets))

        def net(name):
            return mapping.get(name, f"{prefix}{name}" if prefix else name)

        for number_, fields in lines:
            words = [field for field in fields if "=" not in field]
            model = words[-1]
            path = f"{prefix}{words[0]}"
            if model in subckts:
                expand(model, f"{path}_", [net(node) for node in words[1:-1]])
            elif model in MOS_MODELS:
                where = f"schematic line {number_}"
                if len(words) != 6:
                    raise FoldError(f"{where}: {words[0]} needs four nets and a model")
                params = dict(field.split("=", 1) for field in fields if "=" in field)
                if "w" not in params or "l" not in params:
                    raise FoldError(f"{where}: {words[0]} has no w or l")
                drain, gate, source, bulk = (net(node) for node in words[1:5])
                found.append((path, drain, gate, source, bulk, model,
                              number(params["w"], where), number(params["l"], where)))

    expand(top, "", subckts[top][1])
    return found


def schematic_names(groups, devices):
    """Each folded group's schematic path, drain and source, matched by model, nets and size."""
    names = {}
    for key, group in groups.items():
        first = group[0]
        width = sum(mos.values["w"] for mos in group)
        matches = [device for device in devices
                   if device[5] == first.model and device[2] == first.gate and device[4] == first.bulk
                   and {device[1], device[3]} == {first.drain, first.source}
                   and abs(device[6] - width) <= 0.01 * device[6]
                   and abs(device[7] - first.values["l"]) <= 0.005 * device[7]]
        if len(matches) != 1:
            raise FoldError(f"{first.where}: {len(matches)} schematic devices match {first.model} "
                            f"w={width * 1e6:.4g}u on {first.drain} {first.gate} {first.source} {first.bulk}")
        path, drain, _, source, *_ = matches[0]
        names[key] = (path, drain, source)
    taken = [name for name, *_ in names.values()]
    if len(set(taken)) != len(taken):
        raise FoldError("two folded devices match one schematic device")
    return names


# Fingers that share all four nets, model, length and finger width are one device, and with a
# capacitance-only extraction the sums of w, ad, as, pd and ps are exact. A dummy with all four
# terminals on one net carries no current and no charge, so it is dropped.
def fold(text, schematic=None):
    """Return the folded netlist, the MOS count in and out, and the dummies dropped.

    With the schematic's text, each folded device takes its schematic path as its name and the
    schematic's drain and source, so that probes and operating points read as on the schematic.
    """
    lines = logical_lines(text)
    subckts = [line for _, line in lines if line.lower().startswith(".subckt")]
    ends = [line for _, line in lines if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1:
        raise FoldError(f"expected one flat .subckt with its .ends, found {len(subckts)} and {len(ends)}")

    items = []
    groups = OrderedDict()
    before = 0
    dropped = 0
    inside = False
    for number_, line in lines:
        where = f"line {number_}"
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            items.append(line)
            continue
        if lowered.startswith(".subckt"):
            inside = True
            items.append(line)
            continue
        if lowered.startswith(".ends"):
            inside = False
            items.append(line)
            continue
        if lowered.startswith(".end"):
            items.append(line)
            continue
        if not inside:
            raise FoldError(f"{where}: '{stripped}' is outside the .subckt")

        fields = stripped.split()
        kind = fields[0][0].upper()
        if kind in "CR":
            if len(fields) < 4:
                raise FoldError(f"{where}: '{stripped}' is garbled")
            number(fields[3], where)
            items.append(line)
            continue
        if kind != "X":
            raise FoldError(f"{where}: element '{fields[0]}' is not expected in an extraction")

        models = [field for field in fields[1:] if "=" not in field]
        model = models[-1] if models else None
        if model in OTHER_MODELS:
            items.append(line)
            continue
        if model not in MOS_MODELS:
            raise FoldError(f"{where}: unknown device model '{model}'")

        mos = parse_mos(fields, where)
        before += 1
        if mos.shorted():
            dropped += 1
            continue
        key = mos.key()
        if key not in groups:
            groups[key] = []
            items.append(key)
        groups[key].append(mos)

    if inside:
        raise FoldError("the .subckt has no .ends")

    named = {}
    if schematic is not None:
        top = subckts[0].split()[1].lower()
        named = schematic_names(groups, schematic_devices(schematic, top))

    output = []
    for item in items:
        output.append(folded_line(groups[item], named.get(item)) if isinstance(item, tuple) else item)
    return "\n".join(output) + "\n", before, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="flat extracted netlist, one transistor a finger")
    parser.add_argument("target", help="netlist with the fingers folded")
    parser.add_argument("--schematic", help="schematic netlist whose device names and orientation the fold takes")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as handle:
            text = handle.read()
        schematic = None
        if args.schematic:
            with open(args.schematic) as handle:
                schematic = handle.read()
        folded, before, after, dropped = fold(text, schematic)
    except (OSError, FoldError) as error:
        print(f"fold: {args.source}: {error}", file=sys.stderr)
        return 1

    with open(args.target, "w") as handle:
        handle.write(folded)
    print(f"fold: {before} MOS in, {dropped} shorted dummies dropped, {after} MOS out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
