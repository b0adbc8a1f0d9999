# ==============================================================================
# flowreport.py  router count and slacks from the logic's flow
# ==============================================================================

import argparse
import math
import re
import sys

VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTE_DONE = "Complete detail routing"
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    if ROUTE_DONE not in text:
        raise ValueError("detailed routing did not complete")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError("no violation count in the router log")
    last = counts[-1]
    if not last.isdigit():
        raise ValueError(f"violation count '{last}' is not a number")
    return int(last)


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from OpenSTA's reports.

    Every report_worst_slack line counts, and the least of each kind is kept.
    The report must state a time unit of 1ns.
    """
    units = TIME_UNIT.findall(text)
    if units != ["1ns"]:
        raise ValueError(f"time unit {units or 'missing'}, 1ns expected once")
    worst = {}
    for kind, value in SLACK.findall(text):
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"worst slack {kind} '{value}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise ValueError(f"worst slack {kind} {value} means no constrained path")
        worst[kind] = min(slack, worst.get(kind, slack))
    missing = {"max", "min"} - set(worst)
    if missing:
        raise ValueError(f"no worst slack {' or '.join(sorted(missing))} in the report")
    return {"setup": worst["max"], "hold": worst["min"]}


def read(path):
    with open(path) as report:
        return report.read()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rufrx.flowreport")
    parser.add_argument("--route", required=True, help="detailed router log")
    parser.add_argument("--slow", required=True, help="OpenSTA report, slow corner alone")
    parser.add_argument("--fast", required=True, help="OpenSTA report, fast corner alone")
    arguments = parser.parse_args(argv)

    try:
        figures = {"route_violations": route_violations(read(arguments.route))}
        for corner in ("slow", "fast"):
            slacks = worst_slacks(read(getattr(arguments, corner)))
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    except (OSError, ValueError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
