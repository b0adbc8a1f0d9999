# ==============================================================================
# datasheet.py  datasheet tables from a sign-off run
# ==============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from rufrx import cpu

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("tt", "ss", "ff")
COMPARISONS = {"lane.model_error_pct", "lane.phase_difference_ui", "lane.width_difference_ui",
               "lane.longrun_width_less_difference_ui"}
TRAINING = ("boost_code", "trim_code", "clock_phase_ns")
OPPOINT_HEADER = ["interface", "p (V)", "n (V)", "headroom (mV)", "least margin at"]


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# configurations
# ------------------------------------------------------------------------------

def load_config(path, root="."):
    """Rows, benches and corners of a configuration and the files it includes."""
    path = Path(path)
    try:
        with open(Path(root) / path, "rb") as source:
            config = tomllib.load(source)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    included = {"spec": [], "bench": [], "corner": [], "kind": None, "cell": [], "included": []}
    if "include" in config:
        included = load_config(config["include"], root)
    rows = included["spec"] + config.get("spec", [])
    benches = included["bench"] + config.get("bench", [])
    corners = included["corner"] + config.get("corner", [])
    cells = included["cell"] + config.get("cell", [])
    kind = config.get("kind", included["kind"])
    for row in rows:
        for key in ("name", "figure", "unit", "about"):
            if key not in row:
                raise DatasheetError(f"{path}: a row has no {key}")
        if ("min" in row) == ("max" in row):
            raise DatasheetError(f"{path}: row {row['name']} needs exactly one of min and max")
    return {"name": config.get("name", path.stem.split(".")[0]), "spec": rows, "bench": benches,
            "corner": corners, "kind": kind, "cell": cells,
            "included": [row["name"] for row in included["spec"]]}


def source_of(row, config):
    """Model, schematic, extracted layout, logic simulation or routed logic."""
    bench = row["figure"].split(".")[0]
    if config["kind"] == "analog":
        return "extracted layout"
    if bench == "model":
        return "model"
    if bench == "logic":
        return "logic simulation"
    if bench == "flow":
        return "routed logic"
    entry = next((item for item in config["bench"] if item["name"] == bench), None)
    if entry is None:
        return "no bench yet"
    drawn = [cell["name"] for cell in config["cell"] if "extracted" in cell or "layout" in cell]
    if any(cell in entry.get("cell", []) for cell in drawn):
        if row["figure"] in COMPARISONS:
            return "model and extracted layout"
        return "extracted layout"
    return "schematic"


def read_pending(path):
    keys = set()
    try:
        with open(path) as text:
            for line in text:
                words = line.split()
                if words and not words[0].startswith("#"):
                    keys.add(words[0])
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return keys


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def read_values(path, config):
    """Figures of a values.csv by row and corner, each a list (samples)."""
    names = {row["name"]: row for row in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    figures = {}
    try:
        with open(path, newline="") as text:
            lines = list(csv.reader(text))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: first line is not '{','.join(HEADER)}'")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, value, unit, _ = fields
        if name not in names:
            raise DatasheetError(f"{path}:{number}: row {name} is not in {config['name']}'s configuration")
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{path}:{number}: unknown place '{where}'")
        if unit != names[name]["unit"]:
            raise DatasheetError(f"{path}:{number}: unit {unit} where the row has {names[name]['unit']}")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable value '{value}'") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value {value} is not finite")
        figures.setdefault(name, {}).setdefault(match.group(1), []).append(number_value)
    return figures


def worst(row, values):
    """The sample furthest towards the row's limit."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no figure to judge")
    return max(values) if "max" in row else min(values)


def meets(row, value):
    return value <= row["max"] if "max" in row else value >= row["min"]


def limit_text(row):
    return f"at most {number(row['max'])}" if "max" in row else f"at least {number(row['min'])}"


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def judge(row, config, figures, pending):
    """Cells of one row of the per-corner table."""
    corners = row.get("corners", [corner["name"] for corner in config["corner"]])
    cells, missed, absent = {}, False, []
    for corner in CORNERS:
        if corner not in corners:
            cells[corner] = "n/a"
            continue
        values = figures.get(row["name"], {}).get(corner)
        if not values:
            cells[corner] = "not run"
            absent.append(corner)
            continue
        value = worst(row, values)
        text = number(value)
        if len(values) > 1:
            text += f" ({len(values)})"
        if not meets(row, value):
            text = f"**{text}**"
            missed = True
        cells[corner] = text
    if len(absent) == len([corner for corner in corners if corner in CORNERS]):
        status = "not run"
    elif missed:
        status = "unmet"
    elif absent:
        status = "not run at " + " and ".join(absent)
    else:
        status = "met"
    if status != "met" and f"{config['name']}:spec:{row['name']}" in pending:
        status += ", pending"
    if row.get("stretch"):
        status += ", stretch"
    return cells, status


# ------------------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------------------

def read_figures(path):
    """name = number lines of a command log."""
    values = {}
    try:
        with open(path) as text:
            for line in text:
                match = re.fullmatch(r"(\w+) = (\S+)\s*", line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise DatasheetError(f"{path}: unreadable figure '{line.strip()}'") from None
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return values


def training(spec):
    codes = {}
    for corner in CORNERS:
        figures = read_figures(Path(spec) / "lane" / corner / "command.log")
        spans = tuple(f"longrun_code{code}_span" for code in range(8))
        for name in TRAINING + spans + ("bits_checked", "bit_errors"):
            if name not in figures:
                raise DatasheetError(f"lane run at {corner} printed no {name}")
        codes[corner] = figures
    return codes


def read_oppoint(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in lines if line.startswith("|")]
    if len(rows) < 3 or rows[0] != OPPOINT_HEADER:
        raise DatasheetError(f"{path}: not an operating-point table")
    body = []
    for fields in rows[2:]:
        if len(fields) != len(OPPOINT_HEADER):
            raise DatasheetError(f"{path}: a row with {len(fields)} cells")
        try:
            [float(value) for value in fields[1:4]]
        except ValueError:
            raise DatasheetError(f"{path}: unreadable level in '{' | '.join(fields)}'") from None
        body.append(fields)
    return body


def cpu_table(specs):
    """CPU seconds of every bench at each corner, samples summed, and the
    number of runs a corner; None where the bench prints no CPU time."""
    table = []
    for config_name, spec in specs:
        for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
            seconds, runs = {}, 0
            for corner in CORNERS:
                folders = [folder for folder in bench.iterdir() if folder.is_dir() and
                           (folder.name == corner or folder.name.startswith(corner + "_sample_"))]
                if not folders:
                    continue
                runs = max(runs, len(folders))
                values = [cpu.run_seconds(folder) for folder in folders]
                seconds[corner] = None if None in values else sum(values)
            if not seconds:
                raise DatasheetError(f"{bench} holds no corner of {', '.join(CORNERS)}")
            table.append((config_name, bench.name, seconds, runs))
    return table


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def simple_table(title, header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [f".. table:: {title}", ""]
    text.append("   " + rule)
    text.append("   " + " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip())
    text.append("   " + rule)
    for line in rows:
        text.append("   " + " ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append("   " + rule)
    return "\n".join(text) + "\n"


def marker(name):
    return f".. {name}\n"


def render(configs, values, pending, run, command, specs):
    text = [f".. Generated by '{command}' (python3 -m rufrx.datasheet) from the sign-off",
            f".. run of {run}, its spec/values.csv, command logs and oppoint.md. Do not edit.", ""]

    # rows
    text.append(marker("rows-start"))
    table = []
    for config in configs:
        figures = values[config["name"]]
        for row in config["spec"]:
            cells, status = judge(row, config, figures, pending)
            table.append([f"``{row['name']}``", limit_text(row), row["unit"],
                          cells["tt"], cells["ss"], cells["ff"],
                          row["figure"].split(".")[0], source_of(row, config), status])
    text.append(simple_table(f"Specification rows, sign-off run of {run}",
                             ["row", "limit", "unit", "tt", "ss", "ff", "bench", "source", "status"],
                             table))
    text.append(marker("rows-end"))

    text.append(marker("about-start"))
    about = [[f"``{row['name']}``", row["about"]] for config in configs for row in config["spec"]]
    text.append(simple_table("Row definitions", ["row", "definition"], about))
    text.append(marker("about-end"))

    # training
    lane_spec = specs[0][1]
    codes = training(lane_spec)
    text.append(marker("training-start"))
    table = [[corner, int(codes[corner]["boost_code"]), int(codes[corner]["trim_code"]),
              f"{codes[corner]['clock_phase_ns']:.4f}",
              " ".join(str(int(codes[corner][f"longrun_code{code}_span"])) for code in range(8)),
              int(codes[corner]["bits_checked"]), int(codes[corner]["bit_errors"])]
             for corner in CORNERS]
    text.append(simple_table(f"Trained codes, sign-off run of {run}",
                             ["corner", "boost_code", "trim_code", "clock_phase_ns",
                              "model spans of codes 0 to 7", "bits checked", "errors"], table))
    text.append(marker("training-end"))

    # operating points
    text.append(marker("oppoint-start"))
    for corner in CORNERS:
        body = read_oppoint(Path(lane_spec) / "oppoint" / corner / "oppoint.md")
        rows = [[f"``{fields[0]}``", fields[1], fields[2], fields[3], f"``{fields[4]}``"]
                for fields in body]
        text.append(simple_table(f"Operating point at {corner}, sign-off run of {run}",
                                 ["interface", "p (V)", "n (V)", "headroom (mV)",
                                  "least margin at"], rows))
    text.append(marker("oppoint-end"))

    # CPU
    text.append(marker("cpu-start"))
    rows = []
    for config_name, bench, seconds, runs in cpu_table(specs):
        cells = []
        for corner in CORNERS:
            if corner not in seconds:
                cells.append("n/a")
            elif seconds[corner] is None:
                cells.append("not printed")
            else:
                cells.append(f"{seconds[corner]:.0f}")
        rows.append([config_name, bench] + cells + [runs])
    text.append(simple_table(f"CPU seconds by bench and corner, sign-off run of {run}",
                             ["configuration", "bench", "tt", "ss", "ff", "runs a corner"], rows))
    text.append(marker("cpu-end"))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("values", nargs="+", help="spec/values.csv of each configuration, in --config order")
    parser.add_argument("--config", action="append", required=True,
                        help="the lane's configuration first")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="name of the sign-off run, such as its commit")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.run.strip():
            raise DatasheetError("the run has no name")
        if len(arguments.values) != len(arguments.config):
            raise DatasheetError("give one values.csv for each --config")
        configs = [load_config(path) for path in arguments.config]
        values = {config["name"]: read_values(path, config)
                  for config, path in zip(configs, arguments.values)}
        specs = [(config["name"], Path(path).parent) for config, path in zip(configs, arguments.values)]
        text = render(configs, values, read_pending(arguments.pending), arguments.run,
                      "make datasheet", specs)
        Path(arguments.output).write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
