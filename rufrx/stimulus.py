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


def pwl_source(name, node, points):
    """Behavioural source b<name> that follows the PWL corners.

    The corners of an independent PWL source are breakpoints, and each one
    costs the transient several time points; a behavioural source sets none.
    Its pwl() extrapolates the last segment, so a corner a second later holds
    the last level.
    """
    points = list(points)
    points.append((points[-1][0] + 1.0, points[-1][1]))
    pairs = [f"+ {time:.6e}, {value:.6e}" for time, value in points]
    return f"b{name} {node} 0 v = pwl(time,\n" + ",\n".join(pairs) + ")\n"


def pwl_corners(text):
    """(time, value) corners of one source written by pwl_source."""
    head, _, body = text.partition("pwl(time,")
    if not head or not body.rstrip().endswith(")"):
        raise ValueError("not a behavioural PWL source")
    lines = [line.strip() for line in body.rstrip().removesuffix(")").splitlines() if line.strip()]
    if not all(line.startswith("+") for line in lines):
        raise ValueError("a PWL line without its continuation mark")
    numbers = [float(word) for line in lines for word in line[1:].replace(",", " ").split()]
    if len(numbers) % 2:
        raise ValueError("a PWL corner without its value")
    return list(zip(numbers[0::2], numbers[1::2]))


def source_lines(name, node, count):
    lane = LANES[name]
    bits = lane_bits(name, count)
    start = mean_level(lane["order"], lane["low"], lane["high"])
    points = nrz_points(bits, lane["low"], lane["high"], start, lane["offset_ui"] * UI)
    return pwl_source(name, node, points)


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
