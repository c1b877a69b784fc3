"""Add the implant markers that Magic leaves out of rppd and rhigh to its GDS."""

import argparse
import re
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

# The kit's deck wants EXTBlock (Rppd.d, Rhi.e) and, on rhigh, nSD (Rhi.c) 0.18 um around the
# resistor's poly, heads included, which is what Magic meant by its own PSD rule.
ENCLOSURE_UM = 0.18

RESISTOR = re.compile(r"^(rppd|rhigh)_[A-Z0-9]+$")


class MarkerError(Exception):
    pass


def resistor_kind(name):
    match = RESISTOR.match(name)
    return match.group(1) if match else None


def mark(layout):
    """Add the markers in place and return {cell name: kind} of the cells marked."""
    layers = {pair: layout.find_layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK, NSD)}
    marked = {}

    for cell in layout.each_cell():
        kind = resistor_kind(cell.name)
        body = db.Region()
        if layers[POLYRES] is not None:
            body = db.Region(cell.shapes(layers[POLYRES]))

        if kind is None:
            if not body.is_empty():
                raise MarkerError(f"cell {cell.name} holds PolyRes but is no rppd or rhigh of Magic's")
            continue
        if body.is_empty():
            raise MarkerError(f"cell {cell.name} holds no PolyRes")
        for pair in (EXTBLOCK, NSD):
            if layers[pair] is not None and not cell.shapes(layers[pair]).is_empty():
                raise MarkerError(f"cell {cell.name} already holds {pair[0]}/{pair[1]}")

        heads = db.Region()
        if layers[POLY] is not None:
            heads = db.Region(cell.shapes(layers[POLY])).interacting(body)
        if heads.count() != 2 * body.count():
            raise MarkerError(f"cell {cell.name}: {body.count()} resistor bodies but {heads.count()} heads")

        grow = int(round(ENCLOSURE_UM / layout.dbu))
        marker = (body + heads).merged().sized(grow)
        wanted = [EXTBLOCK] + ([NSD] if kind == "rhigh" else [])
        for pair in wanted:
            if layers[pair] is None:
                layers[pair] = layout.layer(*pair)
            cell.shapes(layers[pair]).insert(marker)
        marked[cell.name] = kind

    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS from Magic")
    parser.add_argument("target", help="GDS with the markers")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        print(f"markers: can't read {args.source}: {error}", file=sys.stderr)
        return 1
    if layout.cells() == 0:
        print(f"markers: {args.source} holds no cell", file=sys.stderr)
        return 1

    try:
        marked = mark(layout)
    except MarkerError as error:
        print(f"markers: {error}", file=sys.stderr)
        return 1

    layout.write(args.target)
    for name, kind in sorted(marked.items()):
        print(f"markers: {name} ({kind})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
