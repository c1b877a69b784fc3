"""Figures of the routed sequencer from the flow's timing report and routing metrics."""

import json
import re
import sys
from pathlib import Path

KINDS = ("setup", "hold", "port_setup", "port_hold")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
DRC_KEY = "detailedroute__route__drc_errors"

# A slack this large is OpenSTA's infinity, left where no path is constrained
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


def report_lines(report):
    path = Path(report)
    if not path.is_file():
        raise FlowError(f"{report} does not exist")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != "FLOW":
            continue
        if len(words) not in (3, 4):
            raise FlowError(f"garbled line in {report}: {line!r}")
        key = tuple(words[1:-1])
        if key in found:
            raise FlowError(f"two {' '.join(key)} lines in {report}")
        found[key] = (words[-1], line)
    return found


def slack(found, corner, kind, report):
    if (corner, kind) not in found:
        raise FlowError(f"no {corner} {kind} line in {report}")
    text, line = found.pop((corner, kind))
    if not NUMBER.fullmatch(text) or abs(float(text)) >= LARGEST_SLACK_NS:
        raise FlowError(f"garbled {corner} {kind} line in {report}: {line!r}")
    return text


def antenna_count(found, report):
    if ("antenna",) not in found:
        raise FlowError(f"no antenna line in {report}")
    text, line = found.pop(("antenna",))
    if not text.isdigit():
        raise FlowError(f"garbled antenna line in {report}: {line!r}")
    return int(text)


def drc_count(route):
    try:
        value = json.loads(Path(route).read_text())[DRC_KEY]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no routing DRC count in {route} ({error})") from None
    if type(value) is not int or value < 0:
        raise FlowError(f"garbled routing DRC count in {route}: {value!r}")
    return value


def worst(values):
    return min(values, key=float)


def figures(report, route, corners):
    if not corners:
        raise FlowError("no corner named")
    found = report_lines(report)
    slacks = {(corner, kind): slack(found, corner, kind, report) for corner in corners for kind in KINDS}
    antennas = antenna_count(found, report)
    if found:
        raise FlowError(f"unexpected lines in {report}: {[line for _, line in found.values()]}")
    drc = drc_count(route)

    lines = [
        f"setup_slack_ns = {worst(slacks[corner, 'setup'] for corner in corners)}",
        f"hold_slack_ns = {worst(slacks[corner, 'hold'] for corner in corners)}",
        f"violations = {drc + antennas}",
    ]
    for corner in corners:
        for kind in KINDS:
            lines.append(f"{kind}_slack_{corner}_ns = {slacks[corner, kind]}")
    return lines


def main(arguments):
    if len(arguments) < 3:
        print("usage: figures.py REPORT ROUTE_JSON CORNER...", file=sys.stderr)
        return 2
    report, route, *corners = arguments
    try:
        lines = figures(report, route, corners)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
