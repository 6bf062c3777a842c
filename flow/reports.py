"""Figures of the routed logic from the reports of the stock flow and of flow/timing.tcl."""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def header_value(text, path, key):
    values = re.findall(rf"^{key} (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{path}: expected one '{key}' line, found {len(values)}")
    return values[0].strip()


def slack(line, path):
    match = SLACK.match(line)
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        raise ReportError(f"{path}: cannot read a slack from {line.strip()!r}") from None

    # the word and the sign must agree, so a lost minus sign shows
    met = match.group(2) == "MET"
    if not math.isfinite(value) or (met and value < 0) or (not met and value > 0):
        raise ReportError(f"{path}: slack {match.group(1)} is marked {match.group(2)}")
    return value


def path_slacks(text, path):
    """(path type, slack) for every path that report_checks printed."""
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ReportError(f"{path}: no timing paths")

    found = []
    for block in blocks:
        types = [match.group(1) for line in block.splitlines() if (match := PATH_TYPE.match(line))]
        values = [slack(line, path) for line in block.splitlines() if "slack (" in line]
        start = block.splitlines()[0].strip()
        if len(types) != 1 or types[0] not in ("max", "min"):
            raise ReportError(f"{path}: path '{start}' has no max or min path type")
        if len(values) != 1:
            raise ReportError(f"{path}: path '{start}' has {len(values)} slack lines")
        found.append((types[0], values[0]))
    return found


def read_timing(path, library):
    """Worst setup and hold slack in ns from one corner's report of flow/timing.tcl."""
    text = read_text(path)
    if "No paths found" in text:
        raise ReportError(f"{path}: the timer found no paths")

    named = header_value(text, path, "library")
    if named != library:
        raise ReportError(f"{path}: timed with {named}, expected {library}")
    header_value(text, path, "parasitics")
    unannotated = header_value(text, path, "unannotated loaded drivers")
    if unannotated != "0":
        raise ReportError(f"{path}: {unannotated} loaded drivers have no parasitics")

    found = path_slacks(text, path)
    worst = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        values = [value for path_type, value in found if path_type == kind]
        if not values:
            raise ReportError(f"{path}: no {kind} paths, so no {check} slack")
        worst[check] = min(values)
    return worst


def read_route(path):
    """Detailed-route DRC violations plus antenna violations, from the route stage's metrics."""
    text = read_text(path)

    # check_antennas runs more than once in the stage and each run writes its own
    # key, so the last one, from the check on the final routing, is kept
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")

    total = 0
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        total += value
    return total


def figures(slow, fast, route, slow_library, fast_library):
    slow_slack = read_timing(slow, slow_library)
    fast_slack = read_timing(fast, fast_library)
    return {
        "setup_slack_slow_ns": slow_slack["setup"],
        "hold_slack_slow_ns": slow_slack["hold"],
        "setup_slack_fast_ns": fast_slack["setup"],
        "hold_slack_fast_ns": fast_slack["hold"],
        "route_violations": read_route(route),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="timing report with the slow Liberty")
    parser.add_argument("--fast", required=True, help="timing report with the fast Liberty")
    parser.add_argument("--route", required=True, help="metrics of the flow's detailed-route stage")
    parser.add_argument("--slow-library", required=True)
    parser.add_argument("--fast-library", required=True)
    args = parser.parse_args(argv)

    try:
        values = figures(args.slow, args.fast, args.route, args.slow_library, args.fast_library)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
