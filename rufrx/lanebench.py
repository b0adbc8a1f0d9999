# ==============================================================================
# lanebench.py  figures of the lane bench from its waveforms
# ==============================================================================

import argparse
import sys

import numpy as np

from rufrx import stimulus
from rufrx.bits import compare
from rufrx.eye import inner_eye
from rufrx.timing import retiming_margins
from rufrx.waves import WaveError, column, crossings, read_table

UI = stimulus.UI
SETTLE_BITS = 36
EYE_SPAN_UI = 6
LATENCY_WINDOW = (1e-9, 20e-9)
CAPTURE_DELAY = 1.0e-9          # Q is read this long after each clk_div edge
SLICER_INPUT = ("v(xlane.slicer_inp)", "v(xlane.slicer_inn)")


def eye_of(table, bits):
    time = column(table, "time")
    signal = column(table, SLICER_INPUT[0]) - column(table, SLICER_INPUT[1])
    last = int((time[-1] - EYE_SPAN_UI * UI) / UI)
    return inner_eye(time, signal, bits, UI, SETTLE_BITS, min(last, len(bits)), span_ui=EYE_SPAN_UI)


def buffer_delay(table, vdd):
    """Mean delay from the clk0 pin to slicer 0's internal clock, rising."""
    time = column(table, "time")
    pins = crossings(time, column(table, "v(clk0)"), vdd / 2, +1)
    inner = crossings(time, column(table, "v(xlane.xslicer0.clki)"), vdd / 2, +1)
    delays = []
    for edge in pins:
        later = inner[inner >= edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise WaveError("no clk0 edge reaches slicer 0's internal clock")
    return float(np.mean(delays))


def frontend(arguments):
    table = read_table(arguments.table)
    bits = stimulus.lane_bits("victim", arguments.bits)
    eye = eye_of(table, bits)
    delay = buffer_delay(table, arguments.vdd)
    if eye.height <= 0:
        raise WaveError(f"the front-end eye is closed ({eye.height * 1e3:.1f} mV)")
    # clk0's pin edge that puts slicer 0's decision on bit 0's eye centre
    phase = (eye.centre_delay - delay) % (4 * UI)
    print(f"frontend_eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"frontend_eye_width_ui = {eye.width_ui:.3f}")
    print(f"eye_centre_ns = {eye.centre_delay * 1e9:.4f}")
    print(f"buffer_delay_ns = {delay * 1e9:.4f}")
    print(f"clock_phase_ns = {phase * 1e9:.4f}")


def captured_bits(table, vdd, release):
    """Bits of the capture flip-flops, eight at each clk_div edge after release.

    Returns the bits, the edge of each bit and the edges; all are empty when no
    clk_div edge follows the release.
    """
    time = column(table, "time")
    edges = crossings(time, column(table, "v(clk_div)"), vdd / 2, +1)
    edges = edges[(edges > release) & (edges + CAPTURE_DELAY < time[-1])]
    bits, times = [], []
    for edge in edges:
        for line in range(8):
            value = np.interp(edge + CAPTURE_DELAY, time, column(table, f"v(capture{line})"))
            bits.append(1 if value > vdd / 2 else 0)
            times.append(edge)
    return np.array(bits, dtype=int), np.array(times), edges


def received_words(table, vdd, release):
    bits, times, edges = captured_bits(table, vdd, release)
    if len(edges) == 0:
        raise WaveError("no clk_div edge after the reset release")
    return bits, times, edges


def energy_per_bit(table, vdd, bits_simulated):
    time = column(table, "time")
    power = -vdd * column(table, "i(vdd)")
    for phase in range(4):
        power = power - column(table, f"v(clk{phase})") * column(table, f"i(vclock{phase})")
    return float(np.trapezoid(power, time) / bits_simulated)


def excursion(table, name):
    wave = column(table, name)
    return float(np.max(np.abs(wave - wave[0])))


def lane(arguments):
    table = read_table(arguments.table)
    bits = stimulus.lane_bits("victim", arguments.bits)
    time = column(table, "time")
    if time[-1] < arguments.bits * UI * 0.99:
        raise WaveError(f"the run stops at {time[-1] * 1e9:.1f} ns, short of {arguments.bits} bits")

    eye = eye_of(table, bits)
    received, capture_times, edges = received_words(table, arguments.vdd, arguments.release)
    result = compare(received, capture_times, bits, UI, SETTLE_BITS, LATENCY_WINDOW)
    start = SETTLE_BITS * UI
    margins = retiming_margins(time, column(table, "v(clk_div)"),
                               [column(table, f"v(data{line})") for line in range(8)],
                               arguments.vdd, start, time[-1] - UI)
    energy = energy_per_bit(table, arguments.vdd, arguments.bits)

    print(f"bit_errors = {result.errors}")
    print(f"bits_checked = {result.checked}")
    print(f"latency_ns = {result.latency * 1e9:.3f}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"energy_pj = {energy * 1e12:.3f}")
    print(f"setup_margin_ns = {margins.setup * 1e9:.3f}")
    print(f"hold_margin_ns = {margins.hold * 1e9:.3f}")
    print(f"aggressor_a_excursion_mv = {excursion(table, 'v(xaggressor_a.in)') * 1e3:.2f}")
    print(f"aggressor_b_excursion_mv = {excursion(table, 'v(xaggressor_b.in)') * 1e3:.2f}")
    if arguments.cpu is not None:
        print(f"cpu_s_per_bit = {arguments.cpu / arguments.bits:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the lane bench")
    parser.add_argument("step", choices=["frontend", "lane"])
    parser.add_argument("table")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--release", type=float, default=0.0)
    parser.add_argument("--cpu", type=float)
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "frontend":
            frontend(arguments)
        else:
            lane(arguments)
    except (WaveError, ValueError) as error:
        print(f"lanebench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
