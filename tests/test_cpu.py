# ==============================================================================
# test_cpu.py  CPU seconds of decks, benches and sign-off runs
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from rufrx import cpu
from rufrx.cpu import CpuError

ROOT = Path(__file__).resolve().parent.parent

RUSAGE = """Total elapsed time (seconds) = 95.412
Netlist loading time = 0.25
Subckt and Param expansion time = 0.5
Netlist parsing time = 1.25
Total analysis time (seconds) = 40.0
Matrix load time = 30.1
"""


# ------------------------------------------------------------------------------
# one deck
# ------------------------------------------------------------------------------

def test_deck_seconds_add_parse_and_analysis_not_elapsed():
    assert cpu.deck_seconds(RUSAGE) == pytest.approx(42.0)


def test_deck_seconds_need_each_timer_once():
    with pytest.raises(CpuError):
        cpu.deck_seconds(RUSAGE.replace("Netlist parsing time = 1.25\n", ""))
    with pytest.raises(CpuError):
        cpu.deck_seconds(RUSAGE + "Total analysis time (seconds) = 3.0\n")
    with pytest.raises(CpuError):
        cpu.deck_seconds(RUSAGE.replace("= 40.0", "= forty"))


def test_deck_command_reads_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text(RUSAGE)
    result = subprocess.run(["python3", "-m", "rufrx.cpu", "deck"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0 and result.stdout.strip() == "cpu_s = 42.000"
    (tmp_path / "run.log").unlink()
    result = subprocess.run(["python3", "-m", "rufrx.cpu", "deck"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# bench runs and the table
# ------------------------------------------------------------------------------

def make_run(root, benches):
    """benches: {(stage, bench, folder): log text}"""
    for (stage, bench, folder), text in benches.items():
        base = root / "spec" if stage == "spec" else root / "faults" / stage / "run" / "spec"
        path = base / bench / folder
        path.mkdir(parents=True, exist_ok=True)
        (path / "command.log").write_text(text)
    return root


def test_run_seconds_prefers_the_process_tree(tmp_path):
    (tmp_path / "command.log").write_text("cpu_s = 10.0\nbench_cpu_s = 12.5\n")
    assert cpu.run_seconds(tmp_path) == 12.5
    (tmp_path / "command.log").write_text("eye_height_mv = 200\ncpu_s = 10.0\n")
    assert cpu.run_seconds(tmp_path) == 10.0
    (tmp_path / "command.log").write_text("eye_height_mv = 200\n")
    assert cpu.run_seconds(tmp_path) is None


def test_table_sums_samples_and_counts_faults(tmp_path):
    run = make_run(tmp_path / "rufrx", {
        ("spec", "offset", "tt_sample_0"): "cpu_s = 30\n",
        ("spec", "offset", "tt_sample_1"): "cpu_s = 40\n",
        ("spec", "lane", "ss"): "bench_cpu_s = 1000\n",
        ("spec", "lane", "tt"): "bench_cpu_s = 900\n",
        ("ctle_degeneration_decade", "model", "tt"): "bench_cpu_s = 200\n",
    })
    rows = cpu.table([run])
    assert ("rufrx", "spec", "offset", 2, 70.0) in rows
    assert ("rufrx", "spec", "lane", 2, 1900.0) in rows
    assert ("rufrx", "fault ctle_degeneration_decade", "model", 1, 200.0) in rows
    text, missing = cpu.report(rows)
    assert "total_cpu_s = 2170" in text and not missing


def test_table_names_a_bench_without_cpu(tmp_path):
    run = make_run(tmp_path / "rufrx", {
        ("spec", "lane", "tt"): "bench_cpu_s = 900\n",
        ("spec", "oppoint", "tt"): "least_headroom_mv = 83\n",
    })
    text, missing = cpu.report(cpu.table([run]))
    assert missing == ["rufrx spec oppoint"]
    result = subprocess.run(["python3", "-m", "rufrx.cpu", "table", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "oppoint" in result.stderr


def test_table_refuses_a_missing_run(tmp_path):
    with pytest.raises(CpuError):
        cpu.table([tmp_path / "absent"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(CpuError):
        cpu.table([tmp_path / "empty"])


# ------------------------------------------------------------------------------
# process tree of a command bench
# ------------------------------------------------------------------------------

def process_cpu(tmp_path, text):
    path = tmp_path / "stat"
    path.write_text(text)
    script = tmp_path / "cpu.tcl"
    script.write_text(f"source {ROOT}/bench/lib/spice.tcl\nputs [spice::process_cpu {path}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_process_cpu_adds_own_and_children_ticks(tmp_path):
    # utime 150, stime 50, cutime 1000, cstime 300 ticks, behind a name with spaces
    fields = "S 1 2 3 4 5 6 7 8 9 10 150 50 1000 300 20 0 1 0 100"
    result = process_cpu(tmp_path, f"4242 (tcl (sh) x) {fields}\n")
    assert result.returncode == 0 and float(result.stdout) == pytest.approx(15.0)


def test_process_cpu_refuses_a_garbled_stat(tmp_path):
    assert process_cpu(tmp_path, "4242 (tclsh) S 1 2 3\n").returncode != 0
    assert process_cpu(tmp_path, "4242 (tclsh) S 1 2 3 4 5 6 7 8 9 10 x 50 1000 300\n").returncode != 0
