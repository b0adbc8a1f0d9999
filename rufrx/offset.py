# ==============================================================================
# offset.py  offset trim search and residual at the slicer input
# ==============================================================================

import argparse
import re
import sys

from rufrx import stimulus
from rufrx.training import ACCEPT, BITS, EXCESS_ONES, WORDS

# ------------------------------------------------------------------------------
# calibration rule of offset_cal
# ------------------------------------------------------------------------------

SLICERS = 4
SLICER_BITS = 8                 # of each 32-bit word
START_TRIM = 256
FIRST_STEP = 128

# a mismatch sample is the same circuit at the end of the search as at its start
CHECK_TOLERANCE_V = 10e-6


class OffsetError(Exception):
    pass


def decision(level):
    """Bit of one slicer from q - qb at the moment its demux latches it."""
    if level != level or level in (float("inf"), float("-inf")):
        raise OffsetError(f"slicer output difference {level} is not a number")
    return 1 if level > 0 else 0


def ones(decisions):
    """Ones over the 127 words when each slicer repeats its decision."""
    if len(decisions) != SLICERS or any(bit not in (0, 1) for bit in decisions):
        raise OffsetError(f"need {SLICERS} decisions of 0 or 1, got {decisions}")
    return WORDS * SLICER_BITS * sum(decisions)


def deviation(count):
    """Excess of ones over zeros less the 32 that error-free PRBS7 holds."""
    return 2 * count - BITS - EXCESS_ONES


def accepted(value):
    return abs(value) <= ACCEPT


def next_state(trim, step, value):
    """Trim and step after a count, or None when the search stops."""
    if accepted(value) or step == 0:
        return None
    trim = trim - step if value > 0 else trim + step
    return trim, step >> 1


def search(decide):
    """Runs the rule on decide(trim) -> four decisions; returns the trims
    tried, the final trim and whether it was accepted."""
    trim, step = START_TRIM, FIRST_STEP
    tried = []
    while True:
        tried.append(trim)
        value = deviation(ones(decide(trim)))
        state = next_state(trim, step, value)
        if state is None:
            return tried, trim, accepted(value)
        trim, step = state


# ------------------------------------------------------------------------------
# trace of the transistor search
# ------------------------------------------------------------------------------

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
STEP_LINE = re.compile(
    r"^offset_step (\d+) trim (\d+) vdiff " + NUMBER
    + "".join(f" level{k} " + NUMBER for k in range(SLICERS)) + r"$")
POINT_LINE = re.compile(r"^offset_(start|final|check) trim (\d+) vdiff " + NUMBER + r"$")


def parse_trace(text):
    """Operating points (start, final, check) as (trim, vdiff) and the steps
    as (trim, vdiff, levels).

    Every line that starts with offset_ must parse, steps must be numbered
    from 1 without a gap, and each operating point must appear exactly once,
    the start before the steps and the others after them.
    """
    steps = []
    points = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("offset_"):
            continue
        match = STEP_LINE.match(line)
        if match:
            if "start" not in points or len(points) > 1:
                raise OffsetError(f"step out of order: '{line}'")
            number = int(match.group(1))
            if number != len(steps) + 1:
                raise OffsetError(f"step {number} where step {len(steps) + 1} was due")
            values = [float(field) for field in match.groups()[2:]]
            steps.append((int(match.group(2)), values[0], values[1:]))
            continue
        match = POINT_LINE.match(line)
        if match:
            name = match.group(1)
            if name in points:
                raise OffsetError(f"two {name} points in the trace")
            if (name == "start") != (not steps and not points):
                raise OffsetError(f"{name} point out of order: '{line}'")
            points[name] = (int(match.group(2)), float(match.group(3)))
            continue
        raise OffsetError(f"unparsed trace line '{line}'")
    for name in ("start", "final", "check"):
        if name not in points:
            raise OffsetError(f"no {name} point in the trace")
    if not steps:
        raise OffsetError("no search step in the trace")
    for trim, vdiff, levels in steps:
        for value in [vdiff, *levels]:
            decision(value)
    return points, steps


def replay(steps):
    """Final trim and acceptance, after checking that every step of the
    trace follows the rule from the decisions before it."""
    trim, step = START_TRIM, FIRST_STEP
    for index, (tried, _, levels) in enumerate(steps):
        if tried != trim:
            raise OffsetError(f"step {index + 1} tried trim {tried}, the rule gives {trim}")
        value = deviation(ones([decision(level) for level in levels]))
        state = next_state(trim, step, value)
        if state is None:
            if index != len(steps) - 1:
                raise OffsetError(f"the rule stops at step {index + 1}, the trace goes on")
            return trim, accepted(value)
        trim, step = state
    raise OffsetError(f"the trace stops after {len(steps)} steps, the rule goes on")


def result(text):
    points, steps = parse_trace(text)
    final_trim, success = replay(steps)
    if points["start"][0] != START_TRIM or points["check"][0] != START_TRIM:
        raise OffsetError(f"the start and check points must be at trim {START_TRIM}")
    if points["final"][0] != final_trim:
        raise OffsetError(f"final point at trim {points['final'][0]}, the rule ends at {final_trim}")
    start, check = points["start"][1], points["check"][1]
    if abs(check - start) > CHECK_TOLERANCE_V:
        raise OffsetError(
            f"trim {START_TRIM} gives {start * 1e3:.4f} mV at the start and {check * 1e3:.4f} mV "
            "after the search, so the circuit changed during it")
    levels = [abs(level) for _, _, step_levels in steps for level in step_levels]
    return {
        "residual_mv": abs(points["final"][1]) * 1e3,
        "final_trim": final_trim,
        "accepted": int(success),
        "steps": len(steps),
        "start_offset_mv": start * 1e3,
        "least_decision_v": min(levels),
    }


# ------------------------------------------------------------------------------
# photocurrents
# ------------------------------------------------------------------------------

def held_source():
    """Victim photocurrent held at its PRBS mean."""
    lane = stimulus.LANES["victim"]
    level = stimulus.mean_level(lane["order"], lane["low"], lane["high"])
    return ("* photocurrent at the PRBS mean, written by python3 -m rufrx.offset sources\n"
            f"vvictim photo_victim 0 dc {level:.6e}\n")


# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="offset trim search of the offset bench")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources", help="write the held photocurrent source")
    sources.add_argument("output")
    report = commands.add_parser("report", help="figures from the search trace in an ngspice log")
    report.add_argument("log")
    report.add_argument("--cpu", type=float, required=True)
    arguments = parser.parse_args(argv)

    if arguments.command == "sources":
        with open(arguments.output, "w") as out:
            out.write(held_source())
        return 0

    try:
        with open(arguments.log) as log:
            text = log.read()
        figures = result(text)
    except (OSError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"residual_mv = {figures['residual_mv']:.3f}")
    print(f"final_trim = {figures['final_trim']}")
    print(f"accepted = {figures['accepted']}")
    print(f"steps = {figures['steps']}")
    print(f"start_offset_mv = {figures['start_offset_mv']:.3f}")
    print(f"least_decision_v = {figures['least_decision_v']:.3f}")
    print(f"cpu_s = {arguments.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
