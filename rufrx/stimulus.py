# ==============================================================================
# stimulus.py  photocurrent sources of the lane bench
# ==============================================================================

import argparse

from rufrx.prbs import prbs

UI = 400e-12
EDGE_2080 = 50e-12
RAMP = EDGE_2080 / 0.6          # 0-100% time of a linear edge

# victim and aggressors, photocurrent in mA (the detector reads v(photo) in mA)
LANES = {
    "victim":       {"order": 7,  "seed": 0x01,   "low": 0.0022, "high": 0.0222, "offset_ui": 0.0},
    "aggressor_a":  {"order": 9,  "seed": 0x0A5,  "low": 0.022,  "high": 0.222,  "offset_ui": 0.37},
    "aggressor_b":  {"order": 15, "seed": 0x3C1D, "low": 0.022,  "high": 0.222,  "offset_ui": 0.71},
}


def mean_level(order, low, high):
    """Mean of a whole PRBS period, which is the DC operating point."""
    period = (1 << order) - 1
    ones = 1 << (order - 1)
    return (ones * high + (period - ones) * low) / period


def nrz_points(bits, low, high, start, delay=0.0, ui=UI, ramp=RAMP):
    """PWL corners of an NRZ waveform whose bit n starts at delay + n*ui.

    The waveform sits at start (the operating point) until the first edge,
    and every edge is a linear ramp centred on its bit boundary.
    """
    if ramp >= ui:
        raise ValueError("edge longer than a bit")
    points = [(0.0, start)]
    level = start
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target == level:
            continue
        centre = delay + index * ui
        begin = max(centre - ramp / 2, points[-1][0])
        if begin > points[-1][0]:
            points.append((begin, level))
        points.append((begin + ramp, target))
        level = target
    return points


def lane_bits(name, count):
    lane = LANES[name]
    return prbs(lane["order"], lane["seed"], count)


def source_lines(name, node, count):
    lane = LANES[name]
    bits = lane_bits(name, count)
    start = mean_level(lane["order"], lane["low"], lane["high"])
    points = nrz_points(bits, lane["low"], lane["high"], start, lane["offset_ui"] * UI)
    lines = [f"v{name} {node} 0 pwl("]
    for time, value in points:
        lines.append(f"+ {time:.6e} {value:.6e}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the lane's photocurrent sources")
    parser.add_argument("output")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--lanes", default="victim,aggressor_a,aggressor_b")
    arguments = parser.parse_args()
    text = "* photocurrent sources, written by python3 -m rufrx.stimulus\n"
    for name in arguments.lanes.split(","):
        text += source_lines(name, f"photo_{name}", arguments.bits)
    with open(arguments.output, "w") as out:
        out.write(text)


if __name__ == "__main__":
    main()
