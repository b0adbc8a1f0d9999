# ==============================================================================
# xtalk.py  eye closure at the CTLE output from the aggressors
# ==============================================================================

import argparse
import sys

import numpy as np

from rufrx import stimulus
from rufrx.eye import inner_eye
from rufrx.lanebench import EYE_SPAN_UI, SETTLE_BITS, excursion
from rufrx.waves import WaveError, column, read_table

UI = stimulus.UI
CTLE_OUTPUT = ("v(xafe.ctle_outp)", "v(xafe.ctle_outn)")
AGGRESSOR_INPUTS = {"a": "v(xaggressor_a.in)", "b": "v(xaggressor_b.in)"}
AGGRESSORS = ("aggressor_a", "aggressor_b")
PHASE_STEPS = 64                # eye phases a UI, the waveform is read at each


def held_sources(count):
    """Victim PRBS as in the lane, aggressors held at their PRBS mean."""
    text = "* photocurrent sources, aggressors held, written by python3 -m rufrx.xtalk held\n"
    text += stimulus.source_lines("victim", "photo_victim", count)
    for name in AGGRESSORS:
        lane = stimulus.LANES[name]
        level = stimulus.mean_level(lane["order"], lane["low"], lane["high"])
        text += f"v{name} photo_{name} 0 dc {level:.6e}\n"
    return text


def compared_bits(count):
    """First and last (exclusive) bit of the eye, the same for every run."""
    last = count - EYE_SPAN_UI
    if last <= SETTLE_BITS:
        raise ValueError(f"{count} bits leave none to compare after {SETTLE_BITS} of settling")
    return SETTLE_BITS, last


def resample(time, signal, step):
    """Signal at every multiple of step inside the run, read by a cubic
    through the four nearest simulated points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal):
        raise WaveError(f"{len(time)} times against {len(signal)} values")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")

    # Steps after a source corner can be as short as 10 fs. Two points so
    # close give the cubic large weights of opposite sign, which magnify the
    # seven-digit rounding of the table, so a point within a quarter step of
    # the last one kept is dropped.
    keep = [0]
    for index in range(1, len(time)):
        if time[index] - time[keep[-1]] >= step / 4:
            keep.append(index)
    if len(keep) < 4:
        raise WaveError(f"{len(keep)} distinct time points, a cubic needs 4")
    time, signal = time[keep], signal[keep]

    points = np.arange(np.ceil(time[0] / step), np.floor(time[-1] / step) + 1) * step
    points = points[(points >= time[0]) & (points <= time[-1])]
    first = np.clip(np.searchsorted(time, points, side="right") - 2, 0, len(time) - 4)
    near = [time[first + k] for k in range(4)]
    values = np.zeros_like(points)
    for j in range(4):
        weight = np.ones_like(points)
        for k in range(4):
            if k != j:
                weight *= (points - near[k]) / (near[j] - near[k])
        values += weight * signal[first + j]
    return points, values


def eye_height(table, count):
    time = column(table, "time")
    if time[-1] < count * UI * 0.99:
        raise WaveError(f"the run stops at {time[-1] * 1e9:.2f} ns, short of {count} bits")
    signal = column(table, CTLE_OUTPUT[0]) - column(table, CTLE_OUTPUT[1])
    time, signal = resample(time, signal, UI / PHASE_STEPS)
    first, last = compared_bits(count)
    bits = stimulus.lane_bits("victim", count)
    eye = inner_eye(time, signal, bits, UI, first, last, span_ui=EYE_SPAN_UI, steps=PHASE_STEPS)
    return eye.height


def closure(height_running, height_held):
    """Percentage of the held-aggressor eye height lost when they run."""
    if height_held <= 0:
        raise WaveError(f"the eye without aggressors is closed ({height_held * 1e3:.1f} mV)")
    return 100.0 * (1.0 - height_running / height_held)


def worst(closures):
    """Code and closure of the largest closure."""
    if not closures:
        raise ValueError("no closure to compare")
    code = max(closures, key=lambda key: closures[key])
    return code, closures[code]


# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------

def held(arguments):
    with open(arguments.output, "w") as out:
        out.write(held_sources(arguments.bits))


def report(arguments):
    closures = {}
    excursions = {name: 0.0 for name in AGGRESSOR_INPUTS}
    for code, running_path, held_path in arguments.code:
        running_table = read_table(running_path)
        height_running = eye_height(running_table, arguments.bits)
        height_held = eye_height(read_table(held_path), arguments.bits)
        closures[code] = closure(height_running, height_held)
        for name, node in AGGRESSOR_INPUTS.items():
            excursions[name] = max(excursions[name], excursion(running_table, node))
        print(f"height_running_code{code}_mv = {height_running * 1e3:.2f}")
        print(f"height_held_code{code}_mv = {height_held * 1e3:.2f}")
        print(f"closure_code{code}_pct = {closures[code]:.2f}")

    code, value = worst(closures)
    first, last = compared_bits(arguments.bits)
    print(f"closure_pct = {value:.2f}")
    print(f"closure_code = {code}")
    for name, value in excursions.items():
        print(f"aggressor_{name}_excursion_mv = {value * 1e3:.2f}")
    print(f"bits_simulated = {arguments.bits}")
    print(f"bits_compared = {last - first}")
    if arguments.cpu is not None:
        print(f"cpu_s = {arguments.cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="crosstalk bench sources and figures")
    commands = parser.add_subparsers(dest="command", required=True)

    sources = commands.add_parser("held", help="victim PRBS with the aggressors held")
    sources.add_argument("output")
    sources.add_argument("--bits", type=int, required=True)

    figures = commands.add_parser("closure", help="closure at each CTLE code")
    figures.add_argument("--bits", type=int, required=True)
    figures.add_argument("--code", nargs=3, action="append", required=True,
                         metavar=("CODE", "RUNNING", "HELD"))
    figures.add_argument("--cpu", type=float)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "held":
            held(arguments)
        else:
            report(arguments)
    except (WaveError, ValueError, OSError) as error:
        print(f"xtalk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
