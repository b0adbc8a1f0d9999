# ==============================================================================
# characterise.py  block parameters of the lane model from ngspice runs
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from rufrx import stimulus
from rufrx.prbs import prbs
from rufrx.waves import WaveError, column, crossings, read_table

UI = stimulus.UI
RAMP = stimulus.RAMP

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

CODES = range(8)
SOURCES = ("victim", "aggressor_a", "aggressor_b")
BINS = 2560                     # f_k = k * df, k = 1..BINS
STEP_HZ = 1 / (256 * UI)        # 9.766 MHz, a 256 UI window
AC_PER_DECADE = 80              # computed points, filled in onto the bins
AC_STOP_HZ = 26e9               # past the last bin
AC_DELAY_HZ = 2e9               # the delay taken out before filling in
AC_PHASE_LIMIT = math.pi / 2    # largest turn between computed points
AC_PHASE_FLOOR = 0.01           # of the peak magnitude, below which any turn is allowed
NOISE_CODES = tuple(range(8))
NOISE_BAND_HZ = (1e6, 1.75e9)
TRIM_BITS = 9
TRIM_REFERENCE = 256

WINDOW_LIMIT = 0.01            # peak change with every second bin, and tail left

VICTIM_SWING_A = 20e-6
AGGRESSOR_SWING_A = 200e-6

# limiter pattern, mVppd for each group of bits, the last near the lane's
# largest LA input
LIMITER_LEVELS_MV = (4, 8, 16, 32, 64)
LIMITER_GROUP_BITS = 12
LIMITER_LEAD_BITS = 4
LIMITER_SKIP_S = 2e-9
FIT_STEP_S = 1e-12

# slicer levels, each after either decision
SLICER_LEVELS_V = (3e-3, 2e-3, 1.5e-3, 1e-3, 0.5e-3, 0.1e-3)
SLICER_LEAD_V = -5e-3
SLICER_PERIOD_S = 4 * UI
SLICER_SETTLE_S = 0.1e-9        # input moves this long after each falling clock edge
SLICER_SAMPLE_COMMON = 0.55     # latch common mode, of vdd, at the early sample
SLICER_LINEAR_V = 1.5e-3
SLICER_LINEAR_LATCH_V = 0.1
SLICERS = 4


class CharacterisationError(Exception):
    pass


# ------------------------------------------------------------------------------
# deck inputs
# ------------------------------------------------------------------------------

def frequencies():
    return STEP_HZ * np.arange(1, BINS + 1)


def ac_frequencies():
    """Points of ngspice's 'ac dec' sweep from the first bin to AC_STOP_HZ,
    whose ratio ngspice stretches so that the last point is the stop."""
    decades = math.log10(AC_STOP_HZ / STEP_HZ)
    steps = int(math.floor(AC_PER_DECADE * decades))
    return STEP_HZ * 10 ** (decades * np.arange(steps + 1) / steps)


def photo_sources():
    """Photocurrents at their PRBS means (mA, as the detector reads them), AC off."""
    lines = ["* photocurrents at the PRBS mean, AC switched on in turn"]
    for name in SOURCES:
        lane = stimulus.LANES[name]
        mean = stimulus.mean_level(lane["order"], lane["low"], lane["high"])
        lines.append(f"v{name} photo_{name} 0 dc {mean:.9e} ac 0")
    return "\n".join(lines) + "\n"


def limiter_pattern():
    """Differential LA input, (time, volts), PRBS7 in groups of rising amplitude."""
    count = len(LIMITER_LEVELS_MV) * LIMITER_GROUP_BITS
    bits = prbs(7, 0x01, count)
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        amplitude = LIMITER_LEVELS_MV[index // LIMITER_GROUP_BITS] * 1e-3 / 2
        target = amplitude if bit else -amplitude
        if target == level:
            continue
        centre = (LIMITER_LEAD_BITS + index) * UI
        points.append((centre - RAMP / 2, level))
        points.append((centre + RAMP / 2, target))
        level = target
    stop = (LIMITER_LEAD_BITS + count) * UI
    points.append((stop, level))
    return points, stop


def limiter_fit_stop():
    """End of the last group of the limiter pattern, where the fit stops."""
    return (LIMITER_LEAD_BITS + len(LIMITER_LEVELS_MV) * LIMITER_GROUP_BITS) * UI


def slicer_pattern(first_edge):
    """Differential input of one slicer, (time, volts), and the levels it decides."""
    levels = [SLICER_LEAD_V]
    for level in SLICER_LEVELS_V:
        levels += [level, level, -level, -level]
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        moved = first_edge + (index - 0.5) * SLICER_PERIOD_S + SLICER_SETTLE_S
        points.append((moved, levels[index - 1]))
        points.append((moved + RAMP, level))
    stop = first_edge + (len(levels) - 0.25) * SLICER_PERIOD_S
    return points, levels, stop


def pwl_source(name, positive, negative, points, common, sign, ac=""):
    text = [f"{name} {positive} {negative} dc {common:.6f} {ac} pwl("]
    for time, value in points:
        text.append(f"+ {time:.6e} {common + sign * value / 2:.9e}")
    text.append("+ )")
    return "\n".join(text) + "\n"


def limiter_sources(common):
    points, stop = limiter_pattern()
    text = "* LA input, PRBS7 in groups of rising amplitude\n"
    text += pwl_source("vdrivep", "drivep", "0", points, common, +1, "ac 0.5")
    text += pwl_source("vdriven", "driven", "0", points, common, -1, "ac 0.5 180")
    return text, stop


def slicer_sources(common, first_edges):
    text = "* slicer inputs, one pattern a slicer\n"
    stop = 0.0
    for k, edge in enumerate(first_edges):
        points, _, end = slicer_pattern(edge)
        text += pwl_source(f"vsourcep{k}", f"sourcep{k}", "0", points, common, +1)
        text += pwl_source(f"vsourcen{k}", f"sourcen{k}", "0", points, common, -1)
        stop = max(stop, end)
    return text, stop


# ------------------------------------------------------------------------------
# readers
# ------------------------------------------------------------------------------

def read_ac(path, expected):
    """Complex vector of a one-vector AC wrdata file at the expected frequencies."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = [row.split() for row in table if row.strip()]
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    if len(header) != 3 or header[0] != "frequency":
        raise CharacterisationError(f"{path}: not a wrdata table of one complex vector")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise CharacterisationError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise CharacterisationError(f"{path}: rows without exactly three fields")
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: a value is not finite")
    if len(data) != len(expected) or not np.allclose(data[:, 0], expected, rtol=1e-6):
        raise CharacterisationError(f"{path}: frequencies are not the {len(expected)} expected, "
                                    f"{expected[0]:.6g} to {expected[-1]:.6g} Hz")
    return data[:, 1] + 1j * data[:, 2]


def spline(x, y, xi):
    """Natural cubic spline through (x, y), x rising, evaluated at xi."""
    n = len(x)
    h = np.diff(x)
    slope = np.diff(y) / h

    # second derivatives, tridiagonal system by elimination
    diagonal = np.ones(n)
    upper = np.zeros(n)
    rhs = np.zeros(n)
    diagonal[1:-1] = 2 * (h[:-1] + h[1:])
    upper[1:-1] = h[1:]
    rhs[1:-1] = 6 * np.diff(slope)
    for i in range(1, n - 1):
        factor = h[i - 1] / diagonal[i - 1]
        diagonal[i] -= factor * upper[i - 1]
        rhs[i] -= factor * rhs[i - 1]
    second = np.zeros(n)
    for i in range(n - 2, 0, -1):
        second[i] = (rhs[i] - upper[i] * second[i + 1]) / diagonal[i]

    k = np.clip(np.searchsorted(x, xi, side="right") - 1, 0, n - 2)
    a = (x[k + 1] - xi) / h[k]
    b = 1 - a
    return a * y[k] + b * y[k + 1] + ((a ** 3 - a) * second[k] + (b ** 3 - b) * second[k + 1]) * h[k] ** 2 / 6


def fill(response, points=None):
    """Response on every bin k * STEP_HZ from a response at the points of
    ac_frequencies(). The delay at AC_DELAY_HZ is taken out, log magnitude
    and the phase left are interpolated by cubic splines in log frequency,
    and the delay is put back. The phase must turn slowly between points
    wherever the magnitude is above AC_PHASE_FLOOR of its peak."""
    points = ac_frequencies() if points is None else points
    if len(response) != len(points):
        raise CharacterisationError(f"need {len(points)} computed points, got {len(response)}")
    if np.any(np.abs(response) == 0):
        raise CharacterisationError("a computed point has no magnitude to interpolate")
    near = int(np.searchsorted(points, AC_DELAY_HZ))
    phase = np.angle(response[0]) + np.concatenate(([0.0], np.cumsum(np.angle(response[1:] / response[:-1]))))
    delay = -(phase[near] - phase[0]) / (2 * math.pi * (points[near] - points[0]))
    flat = response * np.exp(2j * math.pi * points * delay)
    steps = np.angle(flat[1:] / flat[:-1])
    strong = np.minimum(np.abs(flat[1:]), np.abs(flat[:-1])) > AC_PHASE_FLOOR * np.max(np.abs(flat))
    if np.any(np.abs(steps[strong]) > AC_PHASE_LIMIT):
        raise CharacterisationError(f"the phase turns by {np.max(np.abs(steps[strong])):.2f} rad between "
                                    "computed points, too far to interpolate")
    angle = np.angle(flat[0]) + np.concatenate(([0.0], np.cumsum(steps)))
    bins = frequencies()
    x, xi = np.log(points), np.log(bins)
    magnitude = np.exp(spline(x, np.log(np.abs(flat)), xi))
    return magnitude * np.exp(1j * (spline(x, angle, xi) - 2 * math.pi * bins * delay))


def response_path(folder, source, code):
    return Path(folder) / f"char_response_{source}_{code}.txt"


def read_response(folder, source, code):
    """Response of one source at one code on every bin of the grid."""
    return fill(read_ac(response_path(folder, source, code), ac_frequencies()))


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

def read_operating_point(path):
    """Vectors of an ngspice ASCII raw file that holds one operating point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    fields = {}
    for index, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            fields[line.strip()] = index
            continue
        match = re.match(r"^No\. (Variables|Points): (\d+)$", line.strip())
        if match:
            fields[match.group(1)] = int(match.group(2))
    if any(key not in fields for key in ("Variables", "Points", "Variables:", "Values:")):
        raise CharacterisationError(f"{path}: not an ngspice ASCII raw file")
    if fields["Points"] != 1:
        raise CharacterisationError(f"{path}: {fields['Points']} points, not one operating point")
    count = fields["Variables"]
    names = []
    for line in lines[fields["Variables:"] + 1:fields["Variables:"] + 1 + count]:
        parts = line.split()
        if len(parts) != 3 or parts[0] != str(len(names)):
            raise CharacterisationError(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(parts[1])
    values = []
    for line in lines[fields["Values:"] + 1:fields["Values:"] + 1 + count]:
        parts = line.split()
        try:
            values.append(float(parts[-1]))
        except (IndexError, ValueError):
            raise CharacterisationError(f"{path}: unreadable value line '{line.strip()}'") from None
    if len(names) != count or len(values) != count:
        raise CharacterisationError(f"{path}: {len(names)} names and {len(values)} values for {count}")
    if not all(math.isfinite(value) for value in values):
        raise CharacterisationError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def held_nodes(path):
    """Nodes that a top-level voltage source (V, E, H or a B source of
    voltage) holds to ground in a deck and the files it includes."""
    held = set()
    depth = 0
    for line in _deck_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0].startswith(".ends"):
            depth -= 1
        elif depth:
            continue
        elif len(words) > 2 and (words[0][0] in "veh" or (words[0][0] == "b" and re.search(r"\bv\s*=", line))):
            if words[2] == "0":
                held.add(words[1])
            elif words[1] == "0":
                held.add(words[2])
    return held


KIT_RESISTORS = {"rppd", "rhigh", "rsil"}


def _deck_lines(path, seen=None, title=True):
    """Element and dot lines of a deck and the files it includes, lower case,
    with continuations joined and control sections left out. A deck's first
    line is its title, an included file's is not."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise CharacterisationError(f"{path} includes itself")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    joined = []
    for line in text.splitlines()[1 if title else 0:]:
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    lines = []
    control = False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".include":
            # the file name keeps its case, the rest of the deck is lowered
            lines.extend(_deck_lines(path.parent / words[1].strip("'\""), seen, False))
        else:
            lines.append(line.lower())
    return lines


def resistor_nodes(path):
    """Nodes that only terminals of kit resistors reach, by their full
    names (x1.x2.net). KLU gave no diagonal element for such a node in the
    lane's decks, so a .nodeset there stops the analysis."""
    circuits = {}
    top = []
    current = None
    for line in _deck_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise CharacterisationError(f"subcircuit without a name: {line}")
            current = words[1]
            circuits[current] = {"ports": set(words[2:]), "lines": []}
        elif words[0].startswith(".ends"):
            current = None
        elif not words[0].startswith("."):
            (circuits[current]["lines"] if current else top).append(words)

    def nets_of(words):
        """Nets of an element, the kit resistors' two terminals apart."""
        plain = [word for word in words[1:] if "=" not in word]
        kind = words[0][0]
        if kind == "x":
            if len(plain) < 2:
                raise CharacterisationError(f"instance without a master: {' '.join(words)}")
            master, nets = plain[-1], plain[:-1]
            if master in KIT_RESISTORS:
                return master, nets[:2], nets[2:]
            return master, [], nets
        if kind == "k":
            return None, [], []
        count = 4 if kind in "egmq" else 2
        return None, [], plain[:count]

    def local(lines, ports):
        terminals, others, children = set(), set(), []
        for words in lines:
            master, ends, rest = nets_of(words)
            terminals.update(ends)
            others.update(rest)
            if master in circuits:
                children.append((words[0], master))
        return terminals - others - ports - {"0"}, children

    found = set()

    def walk(name, prefix, depth):
        if depth > 20:
            raise CharacterisationError(f"subcircuit {name} is placed inside itself")
        nodes, children = local(circuits[name]["lines"], circuits[name]["ports"])
        found.update(prefix + node for node in nodes)
        for instance, master in children:
            walk(master, f"{prefix}{instance}.", depth + 1)

    nodes, children = local(top, set())
    found.update(nodes)
    for instance, master in children:
        walk(master, f"{instance}.", 1)
    return found


def nodesets(values, held=()):
    """.nodeset lines for every circuit node. Device-internal nodes (with #),
    the transistors' thermal nodes (dt), nodes that a source holds and
    branch currents are left to the solver."""
    held = {f"v({name})" for name in held}
    lines = [f".nodeset {name}={value:.9e}" for name, value in values.items()
             if name.startswith("v(") and "#" not in name and not name.endswith(".dt)") and name not in held]
    if not lines:
        raise CharacterisationError("the operating point holds no node voltage")
    return "* node voltages of the first operating point, written by python3 -m rufrx.characterise nodeset\n" \
        + "\n".join(lines) + "\n"


def read_figures(path):
    """name = value lines that a deck echoed into its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"{path}: unreadable value in '{line.strip()}'") from None
    return values


def figure(values, name, path):
    if name not in values:
        raise CharacterisationError(f"{path}: no figure {name}")
    value = values[name]
    if not math.isfinite(value):
        raise CharacterisationError(f"{path}: {name} is not finite")
    return value


# ------------------------------------------------------------------------------
# pulse response
# ------------------------------------------------------------------------------

def pulse_response(response, swing, step=STEP_HZ, oversample=8):
    """Time and volts of one UI of swing through a response sampled at k * step."""
    f = step * np.arange(0, len(response) + 1)
    spectrum = np.concatenate(([response[0].real], response))
    pulse = swing * UI * np.sinc(f * UI) * np.exp(-1j * math.pi * f * UI)
    points = 2 * len(response) * oversample
    full = np.zeros(points // 2 + 1, dtype=complex)
    full[:len(f)] = spectrum * pulse
    signal = np.fft.irfft(full, points) * points * step
    time = np.arange(points) / (points * step)
    return time, signal


def pulse_peak(response, swing):
    _, signal = pulse_response(response, swing)
    return float(signal[np.argmax(np.abs(signal))])


def window_check(response, swing):
    """Relative change of the peak with every second bin, and the tail left at the end."""
    _, signal = pulse_response(response, swing)
    peak = np.max(np.abs(signal))
    _, coarse = pulse_response(response[1::2], swing, 2 * STEP_HZ)
    tail = np.max(np.abs(signal[int(0.9 * len(signal)):])) / peak
    return abs(np.max(np.abs(coarse)) - peak) / peak, tail


# ------------------------------------------------------------------------------
# limiter fit
# ------------------------------------------------------------------------------

def limiter(x, step, gain, swing, pole, delay, offset=0.0):
    """A tanh(G (x + offset) / A) through one pole, then delayed."""
    static = swing * np.tanh(gain * (x + offset) / swing)
    alpha = 2 * math.pi * pole * step
    length = max(int(12 / alpha), 2)
    kernel = np.exp(-alpha * np.arange(length))
    kernel /= kernel.sum()
    padded = np.concatenate((np.full(length - 1, static[0]), static))
    size = 1 << int(math.ceil(math.log2(len(padded) + length)))
    full = np.fft.irfft(np.fft.rfft(padded, size) * np.fft.rfft(kernel, size), size)
    filtered = full[length - 1:length - 1 + len(x)]
    time = np.arange(len(x)) * step
    return np.interp(time - delay, time, filtered)


def fit_limiter(time, x, y, offset=0.0, skip=0.0, gain_guess=None, stop=None):
    """Least-squares G, A, f_p and tau of y = delay(pole(A tanh(G (x + offset) / A))).

    Only y from skip after the start up to stop enters the residual.
    """
    time, x, y = (np.asarray(v, dtype=float) for v in (time, x, y))
    if time.ndim != 1 or len(time) < 100 or x.shape != time.shape or y.shape != time.shape:
        raise CharacterisationError("limiter fit needs equal time, input and output vectors")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.diff(time) > 0)):
        raise CharacterisationError("limiter fit input is not finite or time is not rising")
    if stop is None:
        stop = time[-1]
    if not time[0] + skip + 100 * FIT_STEP_S < stop <= time[-1]:
        raise CharacterisationError(f"limiter fit window ends at {stop:.4g} s, outside the record "
                                    f"or before its first {skip:.4g} s")
    grid = np.arange(time[0], time[-1], FIT_STEP_S)
    xs = np.interp(grid, time, x)
    ys = np.interp(grid, time, y)
    used = (grid >= grid[0] + skip) & (grid < stop)
    swing = np.percentile(np.abs(ys[used]), 99)
    if swing <= 0 or np.ptp(xs) <= 0:
        raise CharacterisationError("limiter fit input or output is flat")

    # delay guess from the cross-correlation of the signs
    lags = np.arange(0, int(300e-12 / FIT_STEP_S))
    sx, sy = np.sign(xs[used]), np.sign(ys[used])
    scores = [np.dot(sx[:len(sx) - lag], sy[lag:]) for lag in lags]
    delay = lags[int(np.argmax(scores))] * FIT_STEP_S
    if gain_guess is None:
        gain_guess = max(np.ptp(ys) / np.ptp(xs), 1.0)

    def residual(p):
        gain, amplitude, pole = np.exp(p[:3])
        model = limiter(xs, FIT_STEP_S, gain, amplitude, pole, p[3] * 1e-12, offset)
        return (model - ys)[used]

    best = None
    for pole in (1.5e9, 3e9, 6e9):
        start = np.array([math.log(gain_guess), math.log(swing), math.log(pole), delay * 1e12 / 2])
        p, cost = levenberg_marquardt(residual, start)
        if best is None or cost < best[1]:
            best = (p, cost)
    p, cost = best
    gain, amplitude, pole = np.exp(p[:3])
    rms = math.sqrt(cost / np.count_nonzero(used))
    return {"gain": float(gain), "swing_v": float(amplitude), "pole_hz": float(pole),
            "delay_s": float(p[3] * 1e-12), "fit_rms_v": rms}


def levenberg_marquardt(residual, start, iterations=60):
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for i in range(len(p)):
            shifted = p.copy()
            delta = 1e-4 * max(abs(p[i]), 1.0)
            shifted[i] += delta
            jacobian[:, i] = (residual(shifted) - r) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e8:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = p + move
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                p, r, damping, improved = trial, r_trial, damping / 3, True
                change = cost - cost_trial
                cost = cost_trial
                break
            damping *= 4
        if not improved or change < 1e-10 * cost:
            break
    return p, cost


# ------------------------------------------------------------------------------
# slicer
# ------------------------------------------------------------------------------

def slicer_decisions(table, vdd, index, first_edge):
    """Decision, resolution and early latch difference of one slicer's pattern."""
    time = column(table, "time")
    pin = column(table, f"v(clk{index})")
    inner = column(table, f"v(xslicer{index}.clki)")
    latp = column(table, f"v(xslicer{index}.latp)")
    latn = column(table, f"v(xslicer{index}.latn)")
    output = column(table, f"v(q{index})") - column(table, f"v(qb{index})")
    _, levels, _ = slicer_pattern(first_edge)
    rises = crossings(time, pin, vdd / 2, +1)
    falls = crossings(time, pin, vdd / 2, -1)
    starts = crossings(time, inner, vdd / 2, +1)
    common = crossings(time, (latp + latn) / 2, SLICER_SAMPLE_COMMON * vdd, -1)
    rises = rises[rises > first_edge - SLICER_PERIOD_S / 4]
    if len(rises) < len(levels):
        raise CharacterisationError(f"slicer {index}: {len(rises)} clock edges for {len(levels)} decisions")
    decisions = []
    for level, rise in zip(levels, rises):
        fall = falls[falls > rise]
        start = starts[starts > rise]
        if not len(fall) or not len(start):
            raise CharacterisationError(f"slicer {index}: clock edge at {rise:.3e} s has no fall or no inner edge")
        sample = common[(common > start[0]) & (common < fall[0])]
        if not len(sample):
            raise CharacterisationError(f"slicer {index}: latch never discharges after {rise:.3e} s")
        sampled = np.interp(fall[0], time, output)
        decisions.append({"level": level,
                          "decision": 1 if sampled > 0 else -1,
                          "resolved": abs(sampled) > vdd / 2,
                          "latch_v": float(np.interp(sample[0], time, latn - latp)),
                          "delay_s": start[0] - rise})
    return decisions


def sensitivity(decisions_by_slicer):
    """Smallest tested level at and above which every slicer resolves both signs."""
    passing = []
    for level in sorted(SLICER_LEVELS_V, reverse=True):
        good = all(d["resolved"] and d["decision"] == (1 if d["level"] > 0 else -1)
                   for decisions in decisions_by_slicer for d in decisions if abs(d["level"]) == level)
        if not good:
            break
        passing.append(level)
    if not passing:
        raise CharacterisationError(f"a slicer fails to resolve {max(SLICER_LEVELS_V) * 1e3:.1f} mV")
    return passing[-1]


def slicer_offset(decisions):
    """Offset o and hysteresis h from the early latch difference g (v + o + h s).

    s is the previous decision (+1 or -1), so the slicer decides 1 when
    v + o + h s > 0, and h > 0 leans it towards repeating itself.
    """
    used = [(d, previous["decision"]) for previous, d in zip(decisions, decisions[1:])
            if abs(d["level"]) <= SLICER_LINEAR_V]
    if len({s for _, s in used}) < 2 or len({d["level"] > 0 for d, _ in used}) < 2 or len(used) < 4:
        raise CharacterisationError("too few small slicer levels of both signs after both decisions")
    level = np.array([d["level"] for d, _ in used])
    previous = np.array([s for _, s in used], dtype=float)
    latch = np.array([d["latch_v"] for d, _ in used])
    if np.any(np.abs(latch) > SLICER_LINEAR_LATCH_V):
        raise CharacterisationError("early latch difference beyond its linear range")
    design = np.column_stack((level, np.ones_like(level), previous))
    (gain, constant, memory), *_ = np.linalg.lstsq(design, latch, rcond=None)
    if gain <= 0:
        raise CharacterisationError(f"latch difference falls with the input (gain {gain:.3g})")
    return float(constant / gain), float(memory / gain), float(gain)


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def trim_weights(values, path):
    gain = figure(values, "stage1_gain", path)
    if gain <= 0:
        raise CharacterisationError(f"{path}: first-stage gain {gain} is not positive")
    reference = figure(values, f"stage1_code{TRIM_REFERENCE}", path)
    weights = []
    for bit in range(TRIM_BITS):
        code = TRIM_REFERENCE ^ (1 << bit)
        moved = figure(values, f"stage1_code{code}", path)
        change = moved - reference if code & (1 << bit) else reference - moved
        weights.append(change / gain)
    return weights


def report(folder, corner, vdd, temp, cpu):
    folder = Path(folder)
    result = {"corner": corner, "vdd": vdd, "temp": temp, "ui_s": UI}

    # front end
    frontend_log = folder / "char_frontend.log"
    values = read_figures(frontend_log)
    front = {"frequency_hz": frequencies().tolist()}
    for source in SOURCES:
        front[source] = {}
        for code in CODES:
            response = read_response(folder, source, code)
            front[source][str(code)] = {"re": response.real.tolist(), "im": response.imag.tolist()}
    change, tail = 0.0, 0.0
    for source in SOURCES:
        for code in CODES:
            entry = front[source][str(code)]
            c, t = window_check(np.array(entry["re"]) + 1j * np.array(entry["im"]), VICTIM_SWING_A)
            change, tail = max(change, c), max(tail, t)
    if change > WINDOW_LIMIT or tail > WINDOW_LIMIT:
        raise CharacterisationError(f"pulse responses do not converge in {1 / STEP_HZ / UI:.0f} UI "
                                    f"(peak change {change:.3g}, tail {tail:.3g})")
    front["pulse_check"] = {"peak_change": change, "tail_ratio": tail}
    front["offset_v"] = {str(code): figure(values, f"offset_code{code}", frontend_log) for code in CODES}
    front["output_cm_v"] = figure(values, "output_cm", frontend_log)
    noise_log = folder / "char_noise.log"
    noise = read_figures(noise_log)
    front["noise_rms_v"] = {str(code): figure(noise, f"noise_code{code}", noise_log) for code in NOISE_CODES}
    front["noise_band_hz"] = list(NOISE_BAND_HZ)
    result["frontend"] = front

    # limiter and trim
    la_log = folder / "char_la.log"
    la = read_figures(la_log)
    gain = figure(la, "la_gain", la_log)
    offset = figure(la, "la_output", la_log) / gain
    table = read_table(folder / "char_la.txt")
    time = column(table, "time")
    x = column(table, "v(inp)") - column(table, "v(inn)")
    y = column(table, "v(outp)") - column(table, "v(outn)")
    fit = fit_limiter(time, x, y, offset, LIMITER_SKIP_S, gain, limiter_fit_stop())
    result["limiter"] = dict(fit, offset_v=offset, small_signal_gain=gain,
                             stage1_gain=figure(la, "stage1_gain", la_log), fit_stop_s=limiter_fit_stop())
    result["trim"] = {"bit_weight_v": trim_weights(la, la_log), "reference_code": TRIM_REFERENCE}

    # slicer 0, which stands for all four
    slicer_log = folder / "char_slicer.log"
    edge = figure(read_figures(slicer_log), "first_edge0", slicer_log)
    decisions = [slicer_decisions(read_table(folder / "char_slicer.txt"), vdd, 0, edge)]
    offset, _, _ = slicer_offset(decisions[0])
    result["slicer"] = {
        "offset_v": [offset] * SLICERS,
        "sensitivity_v": sensitivity(decisions),
        "buffer_delay_s": float(np.mean([d["delay_s"] for ds in decisions for d in ds])),
        "tested_levels_v": list(SLICER_LEVELS_V),
    }
    result["cpu_s"] = cpu
    return result


def summary(result):
    lines = []
    front = result["frontend"]
    for source, swing in (("victim", VICTIM_SWING_A), ("aggressor_a", AGGRESSOR_SWING_A),
                          ("aggressor_b", AGGRESSOR_SWING_A)):
        for code in CODES:
            entry = front[source][str(code)]
            response = np.array(entry["re"]) + 1j * np.array(entry["im"])
            lines.append(f"pulse_peak_mv_{source}_code{code} = {pulse_peak(response, swing) * 1e3:.3f}")
    lines.append(f"pulse_peak_change_half_bins = {front['pulse_check']['peak_change']:.5f}")
    lines.append(f"pulse_tail_ratio = {front['pulse_check']['tail_ratio']:.5f}")
    for code in CODES:
        lines.append(f"ctle_offset_mv_code{code} = {front['offset_v'][str(code)] * 1e3:.4f}")
    for code, value in front["noise_rms_v"].items():
        lines.append(f"ctle_noise_uvrms_code{code} = {value * 1e6:.1f}")
    limiter_fit = result["limiter"]
    lines.append(f"limiter_gain = {limiter_fit['gain']:.3f}")
    lines.append(f"limiter_small_signal_gain = {limiter_fit['small_signal_gain']:.3f}")
    lines.append(f"limiter_swing_mv = {limiter_fit['swing_v'] * 1e3:.1f}")
    lines.append(f"limiter_pole_ghz = {limiter_fit['pole_hz'] * 1e-9:.3f}")
    lines.append(f"limiter_delay_ps = {limiter_fit['delay_s'] * 1e12:.1f}")
    lines.append(f"limiter_fit_rms_mv = {limiter_fit['fit_rms_v'] * 1e3:.2f}")
    lines.append(f"la_offset_mv = {limiter_fit['offset_v'] * 1e3:.4f}")
    weights = result["trim"]["bit_weight_v"]
    lines.append(f"trim_step_mv = {weights[0] * 1e3:.4f}")
    lines.append(f"trim_mean_step_mv = {sum(weights) / 511 * 1e3:.4f}")
    slicer = result["slicer"]
    for k, value in enumerate(slicer["offset_v"]):
        lines.append(f"slicer{k}_offset_mv = {value * 1e3:.4f}")
    lines.append(f"slicer_sensitivity_mv = {slicer['sensitivity_v'] * 1e3:.3f}")
    lines.append(f"buffer_delay_ps = {slicer['buffer_delay_s'] * 1e12:.2f}")
    lines.append(f"characterise_cpu_s = {result['cpu_s']:.1f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="characterisation decks and their results")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("photo")
    command.add_argument("output")
    command = commands.add_parser("limiter")
    command.add_argument("output")
    command.add_argument("--common", type=float, required=True)
    command = commands.add_parser("slicer")
    command.add_argument("output")
    command.add_argument("--common", type=float, required=True)
    command.add_argument("--edges", required=True, help="first rising clock edge of each slicer, s")
    command = commands.add_parser("nodeset")
    command.add_argument("raw")
    command.add_argument("output")
    command.add_argument("--deck", help="deck of the operating point, whose held nodes and nodes between kit "
                         "resistors get no nodeset")
    command = commands.add_parser("report")
    command.add_argument("folder")
    command.add_argument("--corner", required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--temp", type=float, required=True)
    command.add_argument("--cpu", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "photo":
            Path(arguments.output).write_text(photo_sources())
        elif arguments.command == "limiter":
            text, stop = limiter_sources(arguments.common)
            Path(arguments.output).write_text(text)
            print(f"stop = {stop:.6e}")
        elif arguments.command == "nodeset":
            held = held_nodes(arguments.deck) | resistor_nodes(arguments.deck) if arguments.deck else ()
            Path(arguments.output).write_text(nodesets(read_operating_point(arguments.raw), held))
        elif arguments.command == "slicer":
            edges = [float(value) for value in arguments.edges.split(",")]
            text, stop = slicer_sources(arguments.common, edges)
            Path(arguments.output).write_text(text)
            print(f"stop = {stop:.6e}")
        else:
            result = report(arguments.folder, arguments.corner, arguments.vdd, arguments.temp, arguments.cpu)
            path = Path(arguments.folder) / "characterisation.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(summary(result))
            print(f"characterisation = {path}")
    except (CharacterisationError, WaveError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
