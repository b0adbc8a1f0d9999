# ==============================================================================
# overload.py  photocurrent and figures of the overload bench
# ==============================================================================

import argparse
import sys

import numpy as np

from rufrx import stimulus
from rufrx.bits import compare
from rufrx.lanebench import LATENCY_WINDOW, SETTLE_BITS, SLICER_INPUT, captured_bits
from rufrx.waves import WaveError, column, read_table

UI = stimulus.UI

# victim photocurrent in mA, 1.6 mApp with a 10 dB extinction ratio
VICTIM_LOW = 0.18
VICTIM_HIGH = 1.78

TIA = "xlane.xafe.xtia"
PROBES = {
    "tia_input":  "v(xlane.xafe.tia_in)",
    "cg_drain":   f"v({TIA}.drainmain)",
    "regulated":  f"v({TIA}.regmain)",
    "sink_gate":  f"v({TIA}.sinkgate)",
    "sink_source": f"v({TIA}.sinkmain)",
    "tia_outp":   "v(xlane.xafe.tia_outp)",
    "tia_outn":   "v(xlane.xafe.tia_outn)",
}

# bench copies of the TIA's resistors, each across 1 V
REPLICAS = {name: f"i(vreplica_{name})" for name in ("load", "sink", "degeneration")}


# ------------------------------------------------------------------------------
# photocurrent
# ------------------------------------------------------------------------------

def victim_lines(count, low=VICTIM_LOW, high=VICTIM_HIGH):
    """Victim source at the overload level, starting at its mean."""
    if not 0 <= low < high:
        raise ValueError(f"victim levels {low} and {high} mA are not a rising pair")
    lane = stimulus.LANES["victim"]
    bits = stimulus.lane_bits("victim", count)
    start = stimulus.mean_level(lane["order"], low, high)
    points = stimulus.nrz_points(bits, low, high, start, lane["offset_ui"] * UI)
    return stimulus.pwl_source("victim", "photo_victim", points)


def write_stimulus(path, count):
    text = "* photocurrent sources, written by python3 -m rufrx.overload stimulus\n"
    text += victim_lines(count)
    for name in ("aggressor_a", "aggressor_b"):
        text += stimulus.source_lines(name, f"photo_{name}", count)
    with open(path, "w") as out:
        out.write(text)


# ------------------------------------------------------------------------------
# bits
# ------------------------------------------------------------------------------

def count_errors(received, capture_times, sent):
    """Errors, bits checked and latency (None when no word came out).

    The count is the fewest errors at any latency in the lane bench's window,
    so it is the lane bench's figure whenever the lane carries data. A PRBS7
    matches itself at one shift only, so a lane that does not carry the data
    can never reach zero. Without a single captured word every settled bit
    that the run holds is counted as an error.
    """
    sent = np.asarray(sent, dtype=int)
    settled = max(len(sent) - SETTLE_BITS, 0)
    if settled == 0:
        raise ValueError("the run holds no bit past the settling time")
    if len(received) == 0:
        return settled, settled, None
    try:
        result = compare(received, capture_times, sent, UI, SETTLE_BITS, LATENCY_WINDOW)
    except ValueError as error:
        if "no latency" not in str(error):
            raise
        return settled, settled, None
    return result.errors, result.checked, result.latency


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def conductance(table, name):
    """Conductance of a resistor replica across 1 V, at the run's corner."""
    value = float(abs(column(table, REPLICAS[name])[0]))
    if not value > 0:
        raise WaveError(f"the {name} resistor replica carries no current")
    return value


def node_figures(table, vdd):
    """Extremes of the TIA's inner nodes and the sink loop's state over the run."""
    values = {name: column(table, probe) for name, probe in PROBES.items()}
    loop = values["sink_source"] * conductance(table, "degeneration")
    resistor = values["tia_input"] * conductance(table, "sink")
    load = (vdd - values["cg_drain"]) * conductance(table, "load")
    output = values["tia_outp"] - values["tia_outn"]
    slicer = column(table, SLICER_INPUT[0]) - column(table, SLICER_INPUT[1])
    return {
        "tia_input_min_v":       float(values["tia_input"].min()),
        "tia_input_max_v":       float(values["tia_input"].max()),
        "tia_input_start_v":     float(values["tia_input"][0]),
        "cg_drain_min_v":        float(values["cg_drain"].min()),
        "cg_drain_max_v":        float(values["cg_drain"].max()),
        "load_current_min_ua":   float(load.min() * 1e6),
        "load_current_max_ua":   float(load.max() * 1e6),
        "regulated_gate_min_v":  float(values["regulated"].min()),
        "regulated_gate_max_v":  float(values["regulated"].max()),
        "sink_gate_start_v":     float(values["sink_gate"][0]),
        "sink_gate_end_v":       float(values["sink_gate"][-1]),
        "sink_loop_start_ua":    float(loop[0] * 1e6),
        "sink_loop_end_ua":      float(loop[-1] * 1e6),
        "sink_resistor_start_ua": float(resistor[0] * 1e6),
        "tia_output_min_mv":     float(output.min() * 1e3),
        "tia_output_max_mv":     float(output.max() * 1e3),
        "slicer_input_min_mv":   float(slicer.min() * 1e3),
        "slicer_input_max_mv":   float(slicer.max() * 1e3),
    }


def figures(arguments):
    table = read_table(arguments.table)
    time = column(table, "time")
    if time[-1] < arguments.bits * UI * 0.99:
        raise WaveError(f"the run stops at {time[-1] * 1e9:.1f} ns, short of {arguments.bits} bits")
    sent = stimulus.lane_bits("victim", arguments.bits)
    received, capture_times, _ = captured_bits(table, arguments.vdd, arguments.release)
    errors, checked, latency = count_errors(received, capture_times, sent)

    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"bits_simulated = {arguments.bits}")
    if latency is not None:
        print(f"latency_ns = {latency * 1e9:.3f}")
    if len(received):
        print(f"received_ones_pct = {100.0 * received.mean():.1f}")
    for name, value in node_figures(table, arguments.vdd).items():
        print(f"{name} = {value:.4g}")
    if arguments.cpu is not None:
        print(f"cpu_s_per_bit = {arguments.cpu / arguments.bits:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="photocurrent and figures of the overload bench")
    steps = parser.add_subparsers(dest="step", required=True)
    source = steps.add_parser("stimulus")
    source.add_argument("output")
    source.add_argument("--bits", type=int, required=True)
    result = steps.add_parser("figures")
    result.add_argument("table")
    result.add_argument("--bits", type=int, required=True)
    result.add_argument("--vdd", type=float, required=True)
    result.add_argument("--release", type=float, required=True)
    result.add_argument("--cpu", type=float)
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "stimulus":
            write_stimulus(arguments.output, arguments.bits)
        else:
            figures(arguments)
    except (WaveError, ValueError, OSError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
