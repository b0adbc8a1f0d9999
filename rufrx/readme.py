# ==============================================================================
# readme.py  README tables and plot captions from a sign-off run
# ==============================================================================

import argparse
import json
import sys
import textwrap
from pathlib import Path

from rufrx import provenance
from rufrx.datasheet import (CORNERS, DatasheetError, limit_text, load_config, meets,
                             read_figures, read_oppoint, read_values, source_of, training,
                             worst)

# Figures of the results table. "row" names a row of a configuration. A "log"
# figure is read from the command log of its bench, at the corners of the row
# named by "like"; its limit is used while no configured row has its figure,
# and an "optional" one is left out of a run whose lane bench predates it.
RESULTS = [
    {"label": "bit errors, of bits compared", "row": "prbs_errors", "of": "prbs_bits"},
    {"label": "CTLE code, trim code that training chose", "codes": True},
    {"label": "inner eye height at the slicer inputs (mVppd)", "row": "eye_height", "digits": 0},
    {"label": "eye width at the slicer inputs (UI)", "row": "eye_width", "digits": 3},
    {"label": "model's eye width less the transistors', same bits (UI)", "log": "lane.width_difference_ui",
     "like": "eye_width", "limit": {"max": 0.03}, "digits": 3, "optional": True,
     "source": "model and extracted {drawn}"},
    {"label": "crosstalk closure at the CTLE output (%)", "row": "xtalk_closure", "digits": 2},
    {"label": "input-referred noise (nArms)", "row": "input_noise", "digits": 0},
    {"label": "TIA bandwidth (GHz)", "row": "bandwidth", "digits": 3},
    {"label": "energy (pJ/bit)", "row": "energy", "digits": 2},
    {"label": "long-run eye height (mVppd)", "row": "model_eye_height", "digits": 0},
    {"label": "long-run eye width (UI)", "log": "model.eye_width_ui", "like": "model_eye_height",
     "digits": 3, "source": "model"},
    {"label": "long-run eye width less the width difference (UI)",
     "log": "lane.longrun_width_less_difference_ui", "like": "eye_width", "limit": {"min": 0.6},
     "digits": 3, "optional": True, "source": "model and extracted {drawn}"},
    {"label": "margin at 1e-12 (mV)", "row": "margin_1e12", "digits": 0},
    {"label": "least saturation margin (mV)", "row": "least_headroom", "digits": 1},
    {"label": "overload, bit errors at 1.6 mApp", "row": "overload", "of": "overload.bits_checked"},
]

FLOW = [
    ("detailed route violations", "route_violations", 0),
    ("worst setup slack at slow (ns)", "setup_slack_slow", 3),
    ("worst hold slack at slow (ns)", "hold_slack_slow", 3),
    ("worst setup slack at fast (ns)", "setup_slack_fast", 3),
    ("worst hold slack at fast (ns)", "hold_slack_fast", 3),
]

# plot, short name, caption before the run, what made it
PLOTS = [
    ("eye_tt.png", "eye at tt", "Eye at the slicer inputs at tt, lane bench", "extracted TIA"),
    ("eye_ss.png", "eye at ss", "Eye at the slicer inputs at ss, lane bench", "extracted TIA"),
    ("eye_ff.png", "eye at ff", "Eye at the slicer inputs at ff, lane bench", "extracted TIA"),
    ("margin_tt.png", "margin scan at tt",
     "Margin scan at tt on the characterisation of the tt lane bench", "model"),
    ("training_tt.png", "boost search at tt",
     "Boost search on the flip table of the tt lane bench, kept code in orange",
     "model and training rule"),
    ("detector_response.png", "detector response",
     "Bench detector, drift and diffusion halves, and the TIA's output from the detector "
     "through the bond wire and from a source at the pad, at tt", "schematic"),
    ("tia_layout.png", "TIA layout", "The drawn TIA with its dummy half", "GDS of make layout"),
]
WIDTH = 88


# ------------------------------------------------------------------------------
# the run
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, build, configs):
        self.build = Path(build)
        self.configs = configs
        self.values = {}
        for config in configs:
            self.values[config["name"]] = read_values(self.spec(config) / "values.csv", config)
        self.logs = {}
        drawn = [cell["name"].upper() for config in configs for cell in config["cell"]
                 if "layout" in cell or "extracted" in cell]
        self.drawn = " and ".join(drawn) or "layout"

    def spec(self, config):
        return self.build / config["name"] / "spec"

    def row(self, name):
        for config in self.configs:
            for row in config["spec"]:
                if row["name"] == name:
                    return config, row
        raise DatasheetError(f"row {name} is in no configuration")

    def by_figure(self, figure):
        for config in self.configs:
            for row in config["spec"]:
                if row["figure"] == figure:
                    return config, row
        return None

    def corners(self, config, row):
        return [corner for corner in row.get("corners", [c["name"] for c in config["corner"]])
                if corner in CORNERS]

    def value(self, config, row, corner):
        values = self.values[config["name"]].get(row["name"], {}).get(corner)
        if not values:
            raise DatasheetError(f"row {row['name']} has no figure at {corner} in {self.build}")
        return worst(row, values)

    def log(self, config, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = read_figures(self.spec(config) / bench / corner / "command.log")
        return self.logs[key]

    def source(self, row, config):
        return source_of(row, config).replace("extracted layout", f"extracted {self.drawn}")


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

def limit_cell(row, config, run, corners):
    text = limit_text(row)
    every = [corner["name"] for corner in config["corner"]]
    if corners != every:
        text += " at " + " and ".join(corners)
    tags = []
    if row["name"] not in config["included"]:
        tags.append("project")
    if row.get("stretch"):
        tags.append("stretch")
    if tags:
        text += f" ({', '.join(tags)})"
    return text


def shown(row, value, digits):
    text = f"{value:.{digits}f}"
    if "max" not in row and "min" not in row:
        return text
    return text if meets(row, value) else f"**{text}**"


def result_row(entry, run):
    """Label, cells by corner, limit and source of one figure; None for an
    optional figure that the run does not print."""
    cells = {corner: "" for corner in CORNERS}

    if entry.get("codes"):
        config, row = run.row("eye_height")
        codes = training(run.spec(config))
        for corner in CORNERS:
            cells[corner] = f"{int(codes[corner]['boost_code'])}, {int(codes[corner]['trim_code'])}"
        return entry["label"], cells, "", "logic on the model"

    if "log" in entry:
        bench, name = entry["log"].split(".")
        configured = run.by_figure(entry["log"])
        if configured:
            return configured_row(entry, run, *configured)
        config, like = run.row(entry["like"])
        corners = run.corners(config, like)
        figures = {corner: run.log(config, bench, corner).get(name) for corner in corners}
        if entry.get("optional") and all(value is None for value in figures.values()):
            return None
        limit = dict(entry.get("limit", {}), name=name)
        for corner in corners:
            if figures[corner] is None:
                raise DatasheetError(f"{bench} run at {corner} printed no {name}")
            cells[corner] = shown(limit, figures[corner], entry["digits"])
        text = limit_text(limit) + " (project, no row yet)" if entry.get("limit") else ""
        return entry["label"], cells, text, entry["source"].format(drawn=run.drawn)

    return configured_row(entry, run, *run.row(entry["row"]))


def configured_row(entry, run, config, row):
    cells = {corner: "" for corner in CORNERS}
    corners = run.corners(config, row)
    for corner in corners:
        value = run.value(config, row, corner)
        if "of" not in entry:
            cells[corner] = shown(row, value, entry["digits"])
            continue
        if "." in entry["of"]:
            bench, name = entry["of"].split(".")
            compared = run.log(config, bench, corner).get(name)
            if compared is None:
                raise DatasheetError(f"{bench} run at {corner} printed no {name}")
            cells[corner] = f"{shown(row, value, 0)} of {compared:.0f}"
        else:
            bits_config, bits_row = run.row(entry["of"])
            compared = run.value(bits_config, bits_row, corner)
            cells[corner] = f"{shown(row, value, 0)} of {shown(bits_row, compared, 0)}"
    limit = limit_cell(row, config, run, corners)
    if "of" in entry and "." not in entry["of"]:
        bits_config, bits_row = run.row(entry["of"])
        limit = f"{limit}, {limit_text(bits_row)} compared"
    return entry["label"], cells, limit, run.source(row, config)


def short(name):
    return name.split(" (`")[0]


def fill(text, indent=""):
    return textwrap.fill(text, WIDTH, initial_indent=indent, subsequent_indent=indent,
                         break_on_hyphens=False)


def markdown_table(header, rows):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def results(run, name):
    rows = []
    for entry in RESULTS:
        made = result_row(entry, run)
        if made is None:
            continue
        label, cells, limit, source = made
        rows.append([label] + [cells[corner] for corner in CORNERS] + [limit, source])
    text = (f"The table below gives the lane's figures from {name}, which ran every bench of "
            f"both configurations at every corner. A figure in bold misses its limit, and an "
            f"empty cell is a corner at which the row is not run.")
    return fill(text) + "\n\n" + markdown_table(["figure", *CORNERS, "limit", "source"], rows)


def flow(run, name):
    rows = []
    for label, name_of_row, digits in FLOW:
        config, row = run.row(name_of_row)
        corner = run.corners(config, row)[0]
        rows.append([label, shown(row, run.value(config, row, corner), digits), limit_text(row)])
    text = f"The flow bench of {short(name)} gives the figures below."
    return fill(text) + "\n\n" + markdown_table(["figure", "value", "limit"], rows)


def oppoint(run, name):
    config, row = run.row("least_headroom")
    corners = run.corners(config, row)
    tables = {corner: read_oppoint(run.spec(config) / "oppoint" / corner / "oppoint.md")
              for corner in corners}
    interfaces = [fields[0] for fields in tables[corners[0]]]
    for corner in corners:
        if [fields[0] for fields in tables[corner]] != interfaces:
            raise DatasheetError(f"the operating point at {corner} lists other interfaces")
    rows = []
    for index, interface in enumerate(interfaces):
        levels = [f"{(float(tables[c][index][1]) + float(tables[c][index][2])) / 2:.3f}" for c in corners]
        margins = [f"{float(tables[c][index][3]):.0f}" for c in corners]
        rows.append([f"`{interface}`"] + levels + margins)
    header = ["interface"] + [f"{c} (V)" for c in corners] + [f"{c} margin (mV)" for c in corners]
    text = (f"The operating-point bench of {short(name)} gives the common-mode level of each "
            f"block interface with the photocurrent at its PRBS mean, and the least saturation "
            f"margin of the amplifying devices on either side of it.")
    return fill(text) + "\n\n" + markdown_table(header, rows)


def verdict(run, name):
    verdicts = []
    for config in run.configs:
        path = run.build / config["name"] / "report.json"
        try:
            report = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
            raise DatasheetError(f"{path}: no verdict")
        verdicts.append(f"the configuration `{config['name']}` ended `SIGNOFF {report['verdict']}`")
    return fill(f"In {short(name)}, " + " and ".join(verdicts) + ".")


# ------------------------------------------------------------------------------
# captions
# ------------------------------------------------------------------------------

def caption(folder, plot):
    path, _, text, source = plot
    return f"{text} ({source}), drawn by {provenance.read_stamp(Path(folder) / path)}."


def readme_plots(folder, prefix="doc/"):
    lines = []
    for plot in PLOTS:
        lines += [f"![{plot[1]}]({prefix}{plot[0]})", "", fill(caption(folder, plot)), ""]
    return "\n".join(lines).rstrip()


def datasheet_plots(folder):
    lines = []
    for plot in PLOTS:
        text = caption(folder, plot).replace("`", "``")
        lines += [f".. figure:: {plot[0]}", "", fill(text, "   "), ""]
    return "\n".join(lines).rstrip()


# ------------------------------------------------------------------------------
# blocks between markers
# ------------------------------------------------------------------------------

def replace_block(text, name, body, comment):
    """Text with the lines between name's start and end markers replaced by body."""
    start, end = comment(f"{name}-start"), comment(f"{name}-end")
    lines = text.split("\n")
    if lines.count(start) != 1 or lines.count(end) != 1:
        raise DatasheetError(f"want exactly one '{start}' line and one '{end}' line")
    first, last = lines.index(start), lines.index(end)
    if first > last:
        raise DatasheetError(f"'{end}' comes before '{start}'")
    return "\n".join(lines[:first + 1] + ["", body, ""] + lines[last:])


def markdown_comment(name):
    return f"<!-- {name} -->"


def rst_comment(name):
    return f".. {name}"


GENERATED = "generated by make datasheet (python3 -m rufrx.readme) from {source}; do not edit"
STAMPS = "the runs stamped in the plots"


def update_readme(text, run, name, plots):
    note = markdown_comment(GENERATED.format(source=short(name)))
    for block, body in (("results", results(run, name)), ("oppoint", oppoint(run, name)),
                        ("flow", flow(run, name)), ("verdict", verdict(run, name))):
        text = replace_block(text, block, note + "\n\n" + body, markdown_comment)
    note = markdown_comment(GENERATED.format(source=STAMPS))
    return replace_block(text, "plots", note + "\n\n" + readme_plots(plots), markdown_comment)


def update_datasheet(text, plots):
    note = rst_comment(GENERATED.format(source=STAMPS))
    return replace_block(text, "plots", note + "\n\n" + datasheet_plots(plots), rst_comment)


def rewrite(path, change):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    Path(path).write_text(change(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="README tables and plot captions from a sign-off run")
    parser.add_argument("build", help="the sign-off run's folder, build/signoff")
    parser.add_argument("--config", action="append", required=True, help="the lane's configuration first")
    parser.add_argument("--run", help="commit of the run, that of the tree above the folder unless given")
    parser.add_argument("--readme", required=True)
    parser.add_argument("--datasheet", help="document whose plot captions are rewritten")
    parser.add_argument("--plots", default="doc", help="folder of the plots")
    arguments = parser.parse_args(argv)
    try:
        configs = [load_config(path) for path in arguments.config]
        run = Run(arguments.build, configs)
        name = provenance.run_name(arguments.build, arguments.run)
        readme = update_readme(Path(arguments.readme).read_text(), run, name, arguments.plots)
        datasheet = None
        if arguments.datasheet:
            datasheet = update_datasheet(Path(arguments.datasheet).read_text(), arguments.plots)
        Path(arguments.readme).write_text(readme)
        if datasheet is not None:
            Path(arguments.datasheet).write_text(datasheet)
    except (DatasheetError, provenance.ProvenanceError, OSError) as error:
        print(f"readme: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
