# ==============================================================================
# cpu.py  CPU seconds of the benches of a sign-off run
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

# ngspice's own timers, printed by 'rusage all'
DECK_TIMERS = (
    "Netlist loading time",
    "Subckt and Param expansion time",
    "Netlist parsing time",
    "Total analysis time (seconds)",
)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class CpuError(Exception):
    pass


# ------------------------------------------------------------------------------
# one run
# ------------------------------------------------------------------------------

def deck_seconds(text):
    """CPU seconds of one ngspice deck from the timers of 'rusage all'."""
    total = 0.0
    for timer in DECK_TIMERS:
        found = re.findall(r"^\s*" + re.escape(timer) + r"\s*=\s*" + NUMBER + r"\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CpuError(f"the log holds {len(found)} lines of '{timer}', not one")
        total += float(found[0])
    return total


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def run_seconds(folder):
    """CPU seconds that one bench run printed, or None: bench_cpu_s, the
    whole process tree of a command bench, else cpu_s or cpu_seconds."""
    folder = Path(folder)
    values = {}
    for name in ("command.log", "run.log", "post.log"):
        path = folder / name
        if path.exists():
            values.update(figures(path.read_text(errors="replace")))
    for name in ("bench_cpu_s", "cpu_s", "cpu_seconds"):
        if name in values:
            return values[name]
    return None


# ------------------------------------------------------------------------------
# whole run
# ------------------------------------------------------------------------------

def run_folders(bench):
    """Folders of one bench that hold a run: a corner, a sample, or the bench
    itself for a command with no corners."""
    folders = [path for path in sorted(Path(bench).iterdir()) if path.is_dir()]
    if not folders:
        return [Path(bench)]
    return folders


def table(runs):
    """Rows of (configuration, stage, bench, runs, seconds or None) for every
    bench of every stage of every sign-off output folder given."""
    rows = []
    for run in runs:
        run = Path(run)
        if not run.is_dir():
            raise CpuError(f"{run} is not a sign-off output folder")
        stages = [("spec", run / "spec")]
        faults = run / "faults"
        if faults.is_dir():
            stages += [(f"fault {path.name}", path / "run" / "spec") for path in sorted(faults.iterdir())
                       if (path / "run" / "spec").is_dir()]
        if not stages[0][1].is_dir():
            raise CpuError(f"{run} holds no spec folder")
        for stage, spec in stages:
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                folders = run_folders(bench)
                seconds = [run_seconds(folder) for folder in folders]
                total = None if None in seconds else sum(seconds)
                rows.append((run.name, stage, bench.name, len(folders), total))
    if not rows:
        raise CpuError("no bench runs found")
    return rows


def report(rows):
    lines = [f"{'configuration':14} {'stage':28} {'bench':10} {'runs':>5} {'CPU s':>9}"]
    missing = []
    for config, stage, bench, count, seconds in rows:
        shown = "none" if seconds is None else f"{seconds:.0f}"
        lines.append(f"{config:14} {stage:28} {bench:10} {count:5d} {shown:>9}")
        if seconds is None:
            missing.append(f"{config} {stage} {bench}")
    total = sum(seconds for *_, seconds in rows if seconds is not None)
    lines.append(f"total_cpu_s = {total:.0f}")
    lines.append(f"total_cpu_hours = {total / 3600:.2f}")
    return "\n".join(lines), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of benches")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("deck", help="a deck's CPU from its log, for a bench's post")
    command.add_argument("log", nargs="?")
    command = commands.add_parser("table", help="every bench of sign-off output folders")
    command.add_argument("runs", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "deck":
            log = arguments.log or str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
            try:
                text = Path(log).read_text(errors="replace")
            except OSError as error:
                raise CpuError(f"cannot read {log}: {error}") from None
            print(f"cpu_s = {deck_seconds(text):.3f}")
            return 0
        text, missing = report(table(arguments.runs))
        print(text)
        if missing:
            print("benches that printed no CPU time: " + ", ".join(missing), file=sys.stderr)
            return 1
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
