# ==============================================================================
# model.py  bit-by-bit time-domain model of the lane
# ==============================================================================

import argparse
import json
import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rufrx import lanebench, stimulus, training
from rufrx.eye import inner_eye
from rufrx.waves import WaveError, column, read_table

# ------------------------------------------------------------------------------
# constants
# ------------------------------------------------------------------------------

UI = stimulus.UI
STEPS = 64                        # time points a UI
DT = UI / STEPS
RECORD_UI = 256                   # length of a pulse response
LEAD_UI = 2                       # the record starts this long before its bit
TAIL_UI = 16                      # end of the record that sets its baseline
CODES = 8
TRIM_CODES = 512
DEFAULT_TRIM = 256
TABLE_BITS = 4064                 # 127 words of 32 bits
SETTLE_BITS = lanebench.SETTLE_BITS
EYE_SPAN_UI = lanebench.EYE_SPAN_UI
HOLD_BITS = EYE_SPAN_UI + 2       # sources hold their last bit this long
LONG_RUN_BITS = 32768
MIN_FMAX = 25e9
Q_1E12 = 7.034                    # Q at a bit error rate of 1e-12
JITTER_RMS = 1e-12
POLE_FLOOR = 1e-12                # pole kernel is cut where it falls below this
BISECTIONS = 32                   # 30 pV over the trim range, about 1e-7 of a code
PHASE_WINDOW_UI = 0.13            # table decisions hold from centre - this to centre + this
LANES = ("victim", "aggressor_a", "aggressor_b")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# characterisation
# ------------------------------------------------------------------------------

@dataclass
class Limiter:
    gain: float
    swing: float
    pole: float
    delay: float
    offset: float


@dataclass
class Characterisation:
    corner: str
    frequency: np.ndarray         # f_k = k df, Hz
    response: dict                # lane -> (8, N) complex, V/A
    offset: np.ndarray            # x_0 at each code, V
    noise: dict                   # code -> CTLE output noise, V rms
    limiter: Limiter
    weights: np.ndarray           # trim bit weights at the LA input, V
    reference: int
    slicer_offset: np.ndarray     # V, slicers 0 to 3
    sensitivity: float
    buffer_delay: float


def _get(tree, path):
    node = tree
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"characterisation has no {'.'.join(path)}")
        node = node[key]
    return node


def _number(tree, *path, low=-math.inf, high=math.inf):
    value = _get(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{'.'.join(path)} is not a finite number: {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{'.'.join(path)} = {value} lies outside {low} to {high}")
    return float(value)


def _vector(tree, *path, length=None):
    value = _get(tree, path)
    if not isinstance(value, list) or not value:
        raise ModelError(f"{'.'.join(path)} is not a list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{'.'.join(path)} holds a value that is not a number") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ModelError(f"{'.'.join(path)} holds a value that is not a finite number")
    if length is not None and len(array) != length:
        raise ModelError(f"{'.'.join(path)} holds {len(array)} values, expected {length}")
    return array


def parse(data):
    """Characterisation from its JSON tree, every value checked."""
    if not isinstance(data, dict):
        raise ModelError("characterisation is not a JSON object")
    corner = _get(data, ["corner"])
    if not isinstance(corner, str) or not corner:
        raise ModelError("corner is not a name")
    ui = _number(data, "ui_s")
    if abs(ui - UI) > 1e-6 * UI:
        raise ModelError(f"ui_s = {ui} differs from the bench's {UI}")

    # front end
    frequency = _vector(data, "frontend", "frequency_hz")
    count = len(frequency)
    spacing = frequency[0]
    if count < 2 or spacing <= 0 or not np.allclose(frequency, spacing * np.arange(1, count + 1),
                                                    rtol=1e-6, atol=0):
        raise ModelError("frontend.frequency_hz is not the linear grid k * df from k = 1")
    if frequency[-1] < MIN_FMAX * (1 - 1e-6):
        raise ModelError(f"frontend.frequency_hz stops at {frequency[-1]:.3g} Hz, "
                         f"short of {MIN_FMAX:.3g}")
    response = {}
    for lane in LANES:
        rows = []
        for code in range(CODES):
            real = _vector(data, "frontend", lane, str(code), "re", length=count)
            imaginary = _vector(data, "frontend", lane, str(code), "im", length=count)
            rows.append(real + 1j * imaginary)
        response[lane] = np.array(rows)
    offset = np.array([_number(data, "frontend", "offset_v", str(code)) for code in range(CODES)])
    noise_tree = _get(data, ["frontend", "noise_rms_v"])
    if not isinstance(noise_tree, dict) or not noise_tree:
        raise ModelError("frontend.noise_rms_v holds no code")
    noise = {}
    for key in noise_tree:
        if key not in {str(code) for code in range(CODES)}:
            raise ModelError(f"frontend.noise_rms_v has a key {key!r} that is not a CTLE code")
        noise[int(key)] = _number(data, "frontend", "noise_rms_v", key, low=0)
    _vector(data, "frontend", "noise_band_hz", length=2)

    # limiter, trim and slicers
    limiter = Limiter(gain=_number(data, "limiter", "gain", low=1e-3),
                      swing=_number(data, "limiter", "swing_v", low=1e-6),
                      pole=_number(data, "limiter", "pole_hz", low=1e6),
                      delay=_number(data, "limiter", "delay_s", low=0, high=10e-9),
                      offset=_number(data, "limiter", "offset_v"))
    _number(data, "limiter", "fit_rms_v", low=0)
    weights = _vector(data, "trim", "bit_weight_v", length=9)
    reference = _number(data, "trim", "reference_code", low=0, high=TRIM_CODES - 1)
    if reference != int(reference):
        raise ModelError(f"trim.reference_code = {reference} is not an integer")
    slicer_offset = _vector(data, "slicer", "offset_v", length=4)
    sensitivity = _number(data, "slicer", "sensitivity_v", low=0)
    buffer_delay = _number(data, "slicer", "buffer_delay_s", low=0, high=4 * UI)

    return Characterisation(corner=corner, frequency=frequency, response=response, offset=offset,
                            noise=noise, limiter=limiter, weights=weights, reference=int(reference),
                            slicer_offset=slicer_offset, sensitivity=sensitivity,
                            buffer_delay=buffer_delay)


def load(path):
    try:
        with open(path) as source:
            data = json.load(source)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return parse(data)


# ------------------------------------------------------------------------------
# front end
# ------------------------------------------------------------------------------

def record_frequency():
    return np.fft.rfftfreq(RECORD_UI * STEPS, DT)


def on_record_grid(frequency, response):
    """H on the record's FFT bins, 0 at DC and above the measured band."""
    grid = record_frequency()
    spacing = frequency[0]
    if abs(spacing - grid[1]) < 1e-9 * grid[1]:
        result = np.zeros(len(grid), dtype=complex)
        count = min(len(frequency), len(grid) - 1)
        result[1:count + 1] = response[:count]
        return result
    known = np.concatenate([[0.0], frequency])
    values = np.concatenate([[0.0], response])
    result = np.interp(grid, known, values.real) + 1j * np.interp(grid, known, values.imag)
    result[grid > frequency[-1]] = 0
    return result


def pulse_spectrum(frequency, height, delay, ui=UI, ramp=stimulus.RAMP):
    """Trapezoid from delay to delay + ui with linear edges of ramp centred on them."""
    return (height * ui * np.sinc(frequency * ui) * np.sinc(frequency * ramp)
            * np.exp(-2j * np.pi * frequency * (delay + ui / 2)))


def pulse_response(frequency, response, height, delay, ramp=stimulus.RAMP):
    """p(t) = F^-1{H(f) P(f)} on a grid of DT, from t = -LEAD_UI to RECORD_UI - LEAD_UI.

    The lead keeps the first half of the edge and any ringing ahead of it from
    wrapping round to the end of the record. With H(0) = 0 the record has zero
    mean, so the sink loop's slow recovery, far longer than the record, shows
    up as a constant across it. That constant, read over the record's last
    TAIL_UI, is taken off, which treats the recovery as lasting for ever.
    """
    grid = record_frequency()
    spectrum = on_record_grid(frequency, response) * pulse_spectrum(grid, height, delay, ramp=ramp)
    pulse = np.fft.irfft(spectrum * np.exp(-2j * np.pi * grid * LEAD_UI * UI), n=RECORD_UI * STEPS) / DT
    return pulse - pulse[-TAIL_UI * STEPS:].mean()


def tail_ratio(pulse):
    """Spread of the record's last TAIL_UI against the pulse's peak."""
    tail = pulse[-TAIL_UI * STEPS:]
    return (tail.max() - tail.min()) / np.abs(pulse).max()


def worst_tail(char):
    """Largest tail_ratio of any lane's pulse at any code."""
    worst = 0.0
    for lane in LANES:
        for code in range(CODES):
            pulse = pulse_response(char.frequency, char.response[lane][code], 1.0, 0.0)
            worst = max(worst, tail_ratio(pulse))
    return worst


def lane_pattern(lane, count, hold=HOLD_BITS):
    bits = stimulus.lane_bits(lane, count)
    return np.array(bits + [bits[-1]] * hold)


def superpose(pattern, mean, pulse):
    """sum over n of (b_n - m) p(t - n UI), on the grid of DT."""
    length = len(pattern) * STEPS
    impulses = np.zeros(length)
    impulses[::STEPS] = pattern - mean
    size = 1 << int(np.ceil(np.log2(length + len(pulse))))
    result = np.fft.irfft(np.fft.rfft(impulses, size) * np.fft.rfft(pulse, size), size)
    return result[LEAD_UI * STEPS:LEAD_UI * STEPS + length]


def frontend(char, code, count, hold=HOLD_BITS):
    """Time and CTLE output x(t) for count bits of every lane, then held bits."""
    x = None
    for lane in LANES:
        source = stimulus.LANES[lane]
        low, high = source["low"], source["high"]
        mean = (stimulus.mean_level(source["order"], low, high) - low) / (high - low)
        height = (high - low) * 1e-3
        pulse = pulse_response(char.frequency, char.response[lane][code], height,
                               source["offset_ui"] * UI)
        part = superpose(lane_pattern(lane, count, hold), mean, pulse)
        x = part if x is None else x + part
    time = np.arange(len(x)) * DT
    return time, x + char.offset[code]


# ------------------------------------------------------------------------------
# trim DAC and limiter
# ------------------------------------------------------------------------------

def trim_voltage(weights, code, reference=256):
    """v_trim(code) = sum of the set bits' weights, less that at the reference code."""
    code = np.asarray(code)
    bits = (code[..., None] >> np.arange(len(weights))) & 1
    reference_bits = (reference >> np.arange(len(weights))) & 1
    return bits @ weights - reference_bits @ weights


def pole_kernel(pole, dt=DT):
    """Impulse response of 1 / (1 + s / 2 pi fp), exact for an input linear between points."""
    tau = 1 / (2 * np.pi * pole)
    a = math.exp(-dt / tau)
    b0 = 1 - tau / dt * (1 - a)
    b1 = tau / dt * (1 - a) - a
    length = max(2, int(math.ceil(math.log(POLE_FLOOR) / math.log(a))) + 1) if a > 0 else 2
    kernel = np.empty(length)
    kernel[0] = b0
    kernel[1:] = (a * b0 + b1) * a ** np.arange(length - 1)
    return kernel


def convolve(signal, kernel, start):
    """Causal convolution of signal with kernel, the history before it held at start."""
    padded = np.concatenate([np.full(len(kernel), start), signal])
    size = 1 << int(np.ceil(np.log2(len(padded) + len(kernel))))
    result = np.fft.irfft(np.fft.rfft(padded, size) * np.fft.rfft(kernel, size), size)
    return result[len(kernel):len(kernel) + len(signal)]


def limiter(char, code, time, x, v_trim):
    """y(t) = pole(A tanh(G (x + v_trim + o) / A)) delayed by tau, and dy/dv beside it.

    dy/dv is the small-signal gain from the limiter's input to y, which scales
    the noise at the CTLE output.
    """
    stage = char.limiter
    kernel = pole_kernel(stage.pole)
    level = np.tanh(stage.gain * (x + v_trim + stage.offset) / stage.swing)
    rest = math.tanh(stage.gain * (char.offset[code] + v_trim + stage.offset) / stage.swing)
    y = convolve(stage.swing * level, kernel, stage.swing * rest)
    gain = convolve(stage.gain * (1 - level ** 2), kernel, stage.gain * (1 - rest ** 2))
    return time + stage.delay, y, gain


def windows(char, code, x, instants):
    """x over the pole's kernel ahead of each instant, and the kernel that samples y there.

    The kernel folds in the linear interpolation of the delayed grid, so a row
    gives the same y as limiter() read with np.interp.
    """
    kernel = pole_kernel(char.limiter.pole)
    size = len(kernel)
    position = (np.asarray(instants, dtype=float) - char.limiter.delay) / DT
    index = np.floor(position).astype(int)
    fraction = position - index
    if index.min() < 0 or index.max() + 1 >= len(x):
        raise ModelError("a sampling instant lies outside the waveform")
    history = np.concatenate([np.full(size, char.offset[code]), x])
    rows = index[:, None] + 1 + size - np.arange(size + 1)[None, :]
    later = np.concatenate([kernel, [0.0]])
    earlier = np.concatenate([[0.0], kernel])
    weights = fraction[:, None] * later[None, :] + (1 - fraction)[:, None] * earlier[None, :]
    return history[rows], weights


def limiter_at(char, inputs, weights, v_trim):
    stage = char.limiter
    level = np.tanh(stage.gain * (inputs + v_trim[:, None] + stage.offset) / stage.swing)
    return stage.swing * (level * weights).sum(axis=1)


# ------------------------------------------------------------------------------
# flip table
# ------------------------------------------------------------------------------

def flip_voltages(char, inputs, weights, thresholds, low, high):
    """Trim voltage v* at which each sampled y crosses its slicer's offset.

    y rises with v at every instant, because tanh and the pole's kernel are
    both increasing, so the decision is 1 exactly above v*. An instant that
    stays 0 up to high gets +inf, one that is 1 down to low gets -inf.
    """
    count = len(inputs)
    below = np.full(count, float(low))
    above = np.full(count, float(high))
    never = limiter_at(char, inputs, weights, above) <= thresholds
    always = limiter_at(char, inputs, weights, below) > thresholds

    for _ in range(BISECTIONS):
        middle = (below + above) / 2
        one = limiter_at(char, inputs, weights, middle) > thresholds
        above = np.where(one, middle, above)
        below = np.where(one, below, middle)

    result = (below + above) / 2
    result[never] = np.inf
    result[always] = -np.inf
    return result


def flip_codes(levels, v_star):
    """Lowest trim code from which every higher code decides 1."""
    floor = np.minimum.accumulate(levels[::-1])[::-1]
    return np.searchsorted(floor, v_star, side="right")


def inexact_bits(levels, v_star, flips):
    """Bits that also decide 1 at some code below their flip code (a DAC that is not monotonic)."""
    ceiling = np.concatenate([[-np.inf], np.maximum.accumulate(levels)])
    return int(np.count_nonzero(ceiling[flips] > v_star))


def eye(time, y, bits, first, last):
    return inner_eye(time, y, bits, UI, first, last, span_ui=EYE_SPAN_UI)


@dataclass
class Row:
    flip: np.ndarray              # trim codes of table bits 0 to 4063
    v_star: np.ndarray            # trim voltage at which each decision flips, V
    eye: object                   # eye at the default trim


def flip_row(char, code, bits, levels):
    """Flip codes of one CTLE code, its slicers about its eye centre at the default trim.

    A sent 1 counts as decided 1 only where it is 1 at every sampling instant of
    the window, and a sent 0 as decided 0 only where it is 0 at every one, so a
    code's span holds only trim codes at which its eye is open over the window.
    """
    count = SETTLE_BITS + TABLE_BITS
    time, x = frontend(char, code, count)
    default = float(trim_voltage(char.weights, DEFAULT_TRIM, char.reference))
    time_y, y, _ = limiter(char, code, time, x, default)
    found = eye(time_y, y, bits, SETTLE_BITS, count)

    thresholds = char.slicer_offset[np.arange(SETTLE_BITS, count) % 4]
    sent = np.asarray(bits[SETTLE_BITS:count])
    flips, stars = [], []
    for shift in (-PHASE_WINDOW_UI, 0.0, PHASE_WINDOW_UI):
        instants = np.arange(SETTLE_BITS, count) * UI + found.centre_delay + shift * UI
        inputs, weights = windows(char, code, x, instants)
        v_star = flip_voltages(char, inputs, weights, thresholds, levels.min() - 1e-3, levels.max() + 1e-3)
        flips.append(flip_codes(levels, v_star))
        stars.append(v_star)
    flips, stars = np.array(flips), np.array(stars)
    worst = np.where(sent == 1, flips.argmax(axis=0), flips.argmin(axis=0))
    columns = np.arange(len(sent))
    return Row(flip=flips[worst, columns], v_star=stars[worst, columns], eye=found)


@dataclass
class Table:
    flip: np.ndarray              # (8, 4064) trim codes
    sent: np.ndarray              # (4064,)
    eyes: list                    # eye of each code at the default trim
    inexact: int


def flip_table(char):
    """Flip codes of table bits 0 to 4063, which are sent bits 36 onwards."""
    count = SETTLE_BITS + TABLE_BITS
    bits = lane_pattern("victim", count)
    levels = trim_voltage(char.weights, np.arange(TRIM_CODES), char.reference)
    rows = [flip_row(char, code, bits, levels) for code in range(CODES)]
    inexact = sum(inexact_bits(levels, row.v_star, row.flip) for row in rows)
    return Table(flip=np.array([row.flip for row in rows]), sent=bits[SETTLE_BITS:count].copy(),
                 eyes=[row.eye for row in rows], inexact=inexact)


# ------------------------------------------------------------------------------
# long run and margin at 1e-12
# ------------------------------------------------------------------------------

def noise_of(char, code):
    """CTLE output noise of the code, or of the nearest code measured (higher on a tie)."""
    nearest = min(char.noise, key=lambda key: (abs(key - code), -key))
    return nearest, char.noise[nearest]


def bit_margins(values, gains, slopes, bits, thresholds, sensitivity, noise, jitter):
    """(2b - 1)(y - o_k) - s - Q sqrt((sigma_x dy/dv)^2 + (sigma_t dy/dt)^2) of every bit."""
    sigma = np.hypot(noise * np.asarray(gains), jitter * np.asarray(slopes))
    sign = 2 * np.asarray(bits) - 1
    return sign * (np.asarray(values) - thresholds) - sensitivity - Q_1E12 * sigma


def margin_scan(char, noise, time_y, y, gain, bits, first, last, jitter=JITTER_RMS):
    """Least bit margin at each delay that the eye tries."""
    slope = np.gradient(y, DT)
    delays = np.arange(EYE_SPAN_UI * STEPS) * DT
    starts = np.arange(first, last) * UI
    chosen = np.asarray(bits)[first:last]
    thresholds = char.slicer_offset[np.arange(first, last) % 4]
    margins = np.empty(len(delays))
    for index, delay in enumerate(delays):
        instants = starts + delay
        margins[index] = bit_margins(np.interp(instants, time_y, y),
                                     np.interp(instants, time_y, gain),
                                     np.interp(instants, time_y, slope),
                                     chosen, thresholds, char.sensitivity, noise, jitter).min()
    return delays, margins


@dataclass
class LongRun:
    eye: object
    delays: np.ndarray
    margins: np.ndarray
    noise_code: int
    noise: float


def long_run(char, code, trim, count):
    time, x = frontend(char, code, count)
    v_trim = float(trim_voltage(char.weights, trim, char.reference))
    time_y, y, gain = limiter(char, code, time, x, v_trim)
    bits = lane_pattern("victim", count)
    found = eye(time_y, y, bits, SETTLE_BITS, count)
    noise_code, noise = noise_of(char, code)
    delays, margins = margin_scan(char, noise, time_y, y, gain, bits, SETTLE_BITS, count)
    return LongRun(eye=found, delays=delays, margins=margins, noise_code=noise_code, noise=noise)


def clock_phase(centre, buffer_delay):
    """clk0 pin delay that puts slicer 0's decision on bit 0's eye centre."""
    return (centre - buffer_delay) % (4 * UI)


def margin_plot(run, corner, code, trim, output):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise ModelError("the margin plot needs matplotlib, which is not installed") from None

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(run.delays / UI, run.margins * 1e3, color="tab:blue")
    axes.axhline(0, color="grey", linestyle=":")
    centre = run.eye.centre_delay / UI
    axes.axvline(centre, color="tab:orange", linestyle="--", label="eye centre")
    axes.set_xlim(centre - 1, centre + 1)
    axes.set_xlabel("sampling delay from bit start (UI)")
    axes.set_ylabel("margin at 1e-12 (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"Model margin scan at {corner}, CTLE code {code}, trim {trim}")
    figure.tight_layout()
    figure.savefig(output)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def codes_of(arguments):
    if (arguments.boost is None) != (arguments.trim is None):
        raise ModelError("--boost and --trim go together")
    if arguments.boost is not None:
        if not 0 <= arguments.boost < CODES:
            raise ModelError(f"CTLE code {arguments.boost} lies outside 0 to {CODES - 1}")
        if not 0 <= arguments.trim < TRIM_CODES:
            raise ModelError(f"trim code {arguments.trim} lies outside 0 to {TRIM_CODES - 1}")
    if arguments.bits < SETTLE_BITS + 2:
        raise ModelError(f"{arguments.bits} bits leave nothing after {SETTLE_BITS} bits of settling")


def run(arguments):
    codes_of(arguments)
    char = load(arguments.char)
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)

    # flip table and training
    table = flip_table(char)
    product = training.Table(flip=table.flip, sent=table.sent)
    command = f"python3 -m rufrx.model run {arguments.char} --dir {arguments.dir}"
    training.write_table(folder / "table.tab", product, [
        f"generated by {command}; do not edit",
        f"corner {char.corner}, model of {SETTLE_BITS} + {TABLE_BITS} bits with both aggressors",
        "slicers at each CTLE code's eye centre at trim 256, worst of +-0.1 UI",
    ])
    print(f"table_inexact_bits = {table.inexact}")
    print(f"pulse_tail_pct = {100 * worst_tail(char):.3f}")
    for code, found in enumerate(table.eyes):
        print(f"code{code}_eye_height_mv = {found.height * 1e3:.2f}")
        print(f"code{code}_eye_width_ui = {found.width_ui:.3f}")
    if arguments.boost is None:
        result = training.train(product)
        boost, trim = int(result["boost_code"]), int(result["trim_code"])
        print(f"calibrated_trim = {int(result['calibrated_trim'])}")
        for code, span in enumerate(result["spans"]):
            print(f"code{code}_span = {int(span)}")
        for name, value in sorted(result["flags"].items()):
            print(f"flag_{name} = {int(bool(value))}")
    else:
        boost, trim = arguments.boost, arguments.trim

    # long run at the chosen codes
    longrun = long_run(char, boost, trim, arguments.bits)
    best = int(np.argmax(longrun.margins))
    centre = longrun.eye.centre_delay
    print(f"boost_code = {boost}")
    print(f"trim_code = {trim}")
    print(f"bits = {arguments.bits}")
    print(f"eye_height_mv = {longrun.eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {longrun.eye.width_ui:.3f}")
    print(f"eye_centre_ns = {centre * 1e9:.4f}")
    print(f"clock_phase_ns = {clock_phase(centre, char.buffer_delay) * 1e9:.4f}")
    print(f"margin_1e12_mv = {longrun.margins[best] * 1e3:.2f}")
    print(f"margin_phase_ui = {longrun.delays[best] / UI:.3f}")
    print(f"model_noise_mv_rms = {longrun.noise * 1e3:.3f}")
    print(f"model_noise_code = {longrun.noise_code}")
    print(f"model_jitter_ps_rms = {JITTER_RMS * 1e12:g}")
    print(f"model_sensitivity_mv = {char.sensitivity * 1e3:.3f}")
    if arguments.plot:
        margin_plot(longrun, char.corner, boost, trim, arguments.plot)
    print(f"model_cpu_s = {clock.process_time():.1f}")


def compare(arguments):
    codes_of(arguments)
    if arguments.boost is None:
        raise ModelError("compare needs --boost and --trim")
    char = load(arguments.char)
    table = read_table(arguments.lane_table)
    bits = stimulus.lane_bits("victim", arguments.bits)
    lane_eye = lanebench.eye_of(table, bits)
    if lane_eye.height <= 0:
        raise ModelError(f"the lane's eye is closed ({lane_eye.height * 1e3:.1f} mV)")

    # model on the lane's bits, over the span of bits that eye_of compared
    last = min(int((column(table, "time")[-1] - EYE_SPAN_UI * UI) / UI), len(bits))
    time, x = frontend(char, arguments.boost, arguments.bits)
    time_y, y, _ = limiter(char, arguments.boost, time, x,
                           float(trim_voltage(char.weights, arguments.trim, char.reference)))
    model_eye = eye(time_y, y, lane_pattern("victim", arguments.bits), SETTLE_BITS, last)

    error = 100 * abs(model_eye.height - lane_eye.height) / lane_eye.height
    print(f"model_eye_height_mv = {model_eye.height * 1e3:.2f}")
    print(f"lane_eye_height_mv = {lane_eye.height * 1e3:.2f}")
    print(f"model_error_pct = {error:.2f}")
    print(f"model_eye_width_ui = {model_eye.width_ui:.3f}")
    print(f"lane_eye_width_ui = {lane_eye.width_ui:.3f}")
    difference = abs(model_eye.width_ui - lane_eye.width_ui)
    print(f"width_difference_ui = {difference:.3f}")
    if arguments.longrun_width is not None:
        print(f"longrun_width_less_difference_ui = {arguments.longrun_width - difference:.3f}")
    print(f"model_phase_ui = {model_eye.best_delay / UI:.3f}")
    print(f"lane_phase_ui = {lane_eye.best_delay / UI:.3f}")
    print(f"phase_difference_ui = {abs(model_eye.best_delay - lane_eye.best_delay) / UI:.3f}")
    print(f"centre_difference_ui = {abs(model_eye.centre_delay - lane_eye.centre_delay) / UI:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rufrx.model",
                                     description="bit-by-bit model of the lane")
    steps = parser.add_subparsers(dest="step", required=True)

    runner = steps.add_parser("run", help="flip table, training and long run")
    runner.add_argument("char")
    runner.add_argument("--dir", required=True)
    runner.add_argument("--bits", type=int, default=LONG_RUN_BITS)
    runner.add_argument("--boost", type=int)
    runner.add_argument("--trim", type=int)
    runner.add_argument("--plot", help="margin scan PNG, needs matplotlib")

    comparer = steps.add_parser("compare", help="model eye against a transistor lane run")
    comparer.add_argument("char")
    comparer.add_argument("lane_table")
    comparer.add_argument("--bits", type=int, required=True)
    comparer.add_argument("--boost", type=int, required=True)
    comparer.add_argument("--trim", type=int, required=True)
    comparer.add_argument("--longrun-width", type=float,
                          help="the model's long-run eye width at the same codes (UI)")

    arguments = parser.parse_args(argv)
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            if arguments.step == "run":
                run(arguments)
            else:
                compare(arguments)
    except (ModelError, WaveError, ValueError, FloatingPointError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
