# ==============================================================================
# startup.py  front-end start-up against its operating point
# ==============================================================================
"""Compares the last sample of a start-up transient with the operating point.

Both files are ngspice wrdata tables with vector names (set wr_vecnames and
wr_singlescale): a time or sweep column first, then one column a node.
"""

import argparse
import sys


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    return names[1:], [row[1:] for row in rows]


def compare(operating, final, limit_mv):
    """Returns (failures, worst node, worst deviation in mV) over every node."""
    if set(operating) != set(final):
        missing = sorted(set(operating) ^ set(final))
        raise ValueError(f"the tables name different nodes: {', '.join(missing)}")
    failures = 0
    worst, worst_mv = None, -1.0
    for name, level in operating.items():
        deviation = abs(final[name] - level) * 1000
        if deviation > limit_mv:
            failures += 1
        if deviation > worst_mv:
            worst, worst_mv = name, deviation
    return failures, worst, worst_mv


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("operating_point")
    parser.add_argument("transient")
    parser.add_argument("--limit-mv", type=float, default=10.0)
    args = parser.parse_args(argv)
    try:
        names, rows = read_table(args.operating_point)
        operating = dict(zip(names, rows[-1]))
        names, rows = read_table(args.transient)
        final = dict(zip(names, rows[-1]))
        failures, worst, worst_mv = compare(operating, final, args.limit_mv)
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"startup_nodes = {len(operating)}")
    print(f"startup_failures = {failures}")
    print(f"startup_worst_mv = {worst_mv:.3f}")
    print(f"startup_worst_node = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
