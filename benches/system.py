"""System bench: the whole IP with its sequencer in d_cosim, tuned to 2.44 GHz at its corner."""

import re
import sys

from benches.carrier import GOALS, search
from benches.runner import ROOT, BenchError, bond_wire, corner_value, main, run_deck
from intank import measure

DECK = ROOT / "benches" / "system.sp"
WORDS = re.compile(r"^(a(range|coarse(\d)|fine(\d)) \S+ )logic_(one|zero)$", re.MULTILINE)
WINDOW = 50e-9


def tuned(text, coarse, fine):
    """The deck with the high range and the given tune words."""
    def level(match):
        if match.group(2) == "range":
            bit = 1
        elif match.group(3) is not None:
            bit = coarse >> int(match.group(3)) & 1
        else:
            bit = fine >> int(match.group(4)) & 1
        return match.group(1) + ("logic_one" if bit else "logic_zero")

    text, count = WORDS.subn(level, text)
    if count != 10:
        raise BenchError(f"{DECK} sets {count} range and tune words, 10 expected")
    return text


def figures(t, values, vddl):
    """Carrier and output power over the last WINDOW of the run, which en must have risen before."""
    high = values["en"] > vddl / 2
    if not high.any() or t[high.argmax()] > t[-1] - WINDOW:
        raise BenchError("en did not rise before the carrier window")
    time, out = measure.window(t, values["out"], t[-1] - WINDOW, t[-1])
    f0 = measure.frequency(time, out)
    first = measure.harmonics(time, out, f0, 1)[0]
    return {"pout_dbm": measure.dbm(first), "f_ghz": f0 / 1e9}


def bench(where):
    codes = search(where, {"high": GOALS["high"]})["high"]
    print(f"high range at coarse {codes[0]}, fine {codes[1]}", file=sys.stderr)

    body = tuned(DECK.read_text(), *codes).replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    text = "\n".join([title, f".include {where.header}", f".include {where.netlist}",
                      f".param lbond={bond_wire():g}", rest])
    t, values = run_deck(where.folder / "system", "system_out", text, ["out", "en"])
    return figures(t, values, corner_value("VDDL"))


if __name__ == "__main__":
    main(bench)
