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


def folded_line(group):
    first = group[0]
    drain, source = first.drain, first.source
    if drain == first.bulk:
        drain, source = source, drain

    total = {key: 0.0 for key in JUNCTIONS}
    for mos in group:
        for key, value in mos.oriented(drain, source).items():
            total[key] += value
    width = sum(mos.values["w"] for mos in group)
    fingers = sum(mos.fingers for mos in group)

    fields = [first.name, drain, first.gate, source, first.bulk, first.model,
              f"w={engineering(width, 'u')}", f"l={engineering(first.values['l'], 'u')}",
              f"ng={int(fingers)}",
              f"ad={engineering(total['ad'], 'p')}", f"as={engineering(total['as'], 'p')}",
              f"pd={engineering(total['pd'], 'u')}", f"ps={engineering(total['ps'], 'u')}"]
    extra = OrderedDict(first.extra)
    extra["pre_layout"] = "0"
    fields += [f"{key}={value}" for key, value in extra.items()]
    return " ".join(fields)


# Fingers that share all four nets, model, length and finger width are one device, and with a
# capacitance-only extraction the sums of w, ad, as, pd and ps are exact. A dummy with all four
# terminals on one net carries no current and no charge, so it is dropped.
def fold(text):
    """Return the folded netlist, the MOS count in and out, and the dummies dropped."""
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

    output = []
    for item in items:
        output.append(folded_line(groups[item]) if isinstance(item, tuple) else item)
    return "\n".join(output) + "\n", before, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="flat extracted netlist, one transistor a finger")
    parser.add_argument("target", help="netlist with the fingers folded")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as handle:
            text = handle.read()
        folded, before, after, dropped = fold(text)
    except (OSError, FoldError) as error:
        print(f"fold: {args.source}: {error}", file=sys.stderr)
        return 1

    with open(args.target, "w") as handle:
        handle.write(folded)
    print(f"fold: {before} MOS in, {dropped} shorted dummies dropped, {after} MOS out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
