# ==============================================================================
# plots.py  datasheet plots from bench waveforms
# ==============================================================================

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rufrx import lanebench, stimulus, training
from rufrx.waves import column, read_table


def detector(table_path, output, wire_path=None):
    table = read_table(table_path, scale="frequency")
    frequency = column(table, "frequency")
    columns = 2 if wire_path else 1
    figure, panes = plt.subplots(1, columns, figsize=(5 * columns, 3.2), dpi=100, squeeze=False)
    axes = panes[0][0]
    for name, label in (("mag(drift)", "drift half"), ("mag(tail)", "diffusion half"),
                        ("mag(response)", "total")):
        axes.semilogx(frequency / 1e9, 20 * np.log10(column(table, name)), label=label)
    axes.set_title("Bench detector, each half normalised to its share")
    if wire_path:
        wire = read_table(wire_path, scale="frequency")
        wire_frequency = column(wire, "frequency")
        right = panes[0][1]
        for name, label in (("at_pad", "current source at the pad"),
                            ("with_wire", "detector and bond wire")):
            right.semilogx(wire_frequency / 1e9, 20 * np.log10(column(wire, name)), label=label)
        right.set_title("TIA output, normalised to 100 MHz")
    for pane in panes[0]:
        pane.axvline(1.25, color="grey", linestyle=":")
        pane.set_xlabel("frequency (GHz)")
        pane.set_ylabel("response (dB)")
        pane.set_ylim(-20, 1)
        pane.grid(True, which="both", alpha=0.3)
        pane.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


def eye(table_path, bits_count, centre_ns, corner, output):
    table = read_table(table_path)
    time = column(table, "time")
    signal = column(table, lanebench.SLICER_INPUT[0]) - column(table, lanebench.SLICER_INPUT[1])
    ui = stimulus.UI
    start = lanebench.SETTLE_BITS * ui + centre_ns * 1e-9 - ui
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    grid = np.linspace(0, 2 * ui, 201)
    count = int((time[-1] - start) / ui) - 2
    for index in range(min(count, bits_count)):
        axes.plot(grid / ui, 1e3 * np.interp(start + index * ui + grid, time, signal),
                  color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time (UI), eye centre at 1")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Slicer input at {corner}, PRBS7 with both aggressors")
    figure.tight_layout()
    figure.savefig(output)


def training_trace(table_path, output):
    result = training.train(training.read_table(table_path))
    spans = np.array(result["spans"])
    codes = np.arange(len(spans))
    colours = ["tab:orange" if code == result["boost_code"] else "tab:blue" for code in codes]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.bar(codes, spans, color=colours)
    for code, span in zip(codes, spans):
        axes.annotate(str(span), (code, span), ha="center", va="bottom", fontsize=8)
    axes.set_xlabel("CTLE code")
    axes.set_ylabel("error-free span (trim codes)")
    axes.set_xticks(codes)
    axes.grid(True, axis="y", alpha=0.3)
    axes.set_title(f"Boost search, kept code {result['boost_code']} at trim {result['trim_code']}")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("kind", choices=["detector", "eye", "training"])
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--bits", type=int, default=320)
    parser.add_argument("--centre-ns", type=float, default=0.0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", help="detector, bond wire and TIA response (detector only)")
    arguments = parser.parse_args()
    if arguments.kind == "detector":
        detector(arguments.table, arguments.output, arguments.wire)
    elif arguments.kind == "training":
        training_trace(arguments.table, arguments.output)
    else:
        eye(arguments.table, arguments.bits, arguments.centre_ns, arguments.corner, arguments.output)


if __name__ == "__main__":
    main()
