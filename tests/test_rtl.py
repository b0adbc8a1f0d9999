# ==============================================================================
# test_rtl.py  synthesis, time-out boundaries and committed cases
# ==============================================================================

import filecmp
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rufrx import cases, training

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "logic_typical.tab"


def yosys(folder):
    environment = dict(os.environ, TMPDIR="/tmp")
    script = ROOT / "bench" / "logic" / "synth.ys"
    return subprocess.run(["yosys", "-q", "-s", str(script)], cwd=folder, env=environment,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# synthesis
# ------------------------------------------------------------------------------

def test_synthesis_has_no_latch():
    run = yosys(ROOT)
    assert run.returncode == 0, run.stdout + run.stderr


def test_synthesis_fails_on_a_latch(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    core = tmp_path / "rtl" / "core.sv"
    text = core.read_text()
    text = text.replace("    assign word = pattern_select ? pattern : received;",
                        "    always_latch if (pattern_select) word = pattern;")
    core.write_text(text)
    run = yosys(tmp_path)
    assert run.returncode != 0
    assert "selection is not empty" in run.stdout + run.stderr


# ------------------------------------------------------------------------------
# time-outs at their boundaries, RTL against the training rule
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    vvp = folder / "logic_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "bench" / "logic").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(vvp)] + [str(s) for s in sources],
                   check=True, capture_output=True)
    return vvp


def run_case(vvp, registers):
    table = training.read_table(TYPICAL)
    expected = training.train(table, **registers)
    plusargs = [f"+table={TYPICAL}", f"+max_words={2 * expected['words'] + 20000}"]
    for name in ("boost_code", "trim_code", "calibrated_trim") + training.FLAGS:
        plusargs.append(f"+{name}={expected[name]}")
    for code, span in enumerate(expected["spans"]):
        plusargs.append(f"+span{code}={span}")
    lock_code = -1 if expected["lock_code"] is None else expected["lock_code"]
    plusargs += [f"+lock_code={lock_code}", f"+lock_attempts={expected['lock_attempts']}"]
    plusargs += [f"+set_{name}={value}" for name, value in registers.items()]
    run = subprocess.run(["vvp", "-n", str(vvp)] + plusargs, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "failures = 0" in run.stdout.splitlines(), run.stdout
    return expected


# Calibration accepts 256 at the first step, 1 + (4 + 129) words, and the
# lock takes 4 + 129 words. The search is cut short to keep the runs brief.
@pytest.mark.parametrize("registers, flag, value", [
    ({"cal_timeout": 134, "search_timeout": 2000}, "calibration_failed", 0),
    ({"cal_timeout": 133, "search_timeout": 2000}, "calibration_failed", 1),
    ({"lock_timeout": 133, "search_timeout": 2000}, "lock_failed", 0),
    ({"lock_timeout": 132, "search_timeout": 2000}, "lock_failed", 1),
])
def test_time_out_boundary(bench, registers, flag, value):
    assert run_case(bench, registers)[flag] == value


def test_wrong_expectation_fails(bench):
    table = training.read_table(TYPICAL)
    expected = training.train(table, search_timeout=2000)
    plusargs = [f"+table={TYPICAL}", "+max_words=40000", "+set_search_timeout=2000",
                f"+boost_code={expected['boost_code']}", f"+trim_code={expected['trim_code'] + 1}",
                f"+calibrated_trim={expected['calibrated_trim']}", "+lock_code=2", "+lock_attempts=1"]
    plusargs += [f"+{name}={expected[name]}" for name in training.FLAGS]
    plusargs += [f"+span{code}={span}" for code, span in enumerate(expected["spans"])]
    run = subprocess.run(["vvp", "-n", str(bench)] + plusargs, capture_output=True, text=True)
    assert "failures = 1" in run.stdout.splitlines(), run.stdout


def test_garbled_table_stops_the_bench(bench, tmp_path):
    path = tmp_path / "short.tab"
    path.write_text("".join(TYPICAL.read_text().splitlines(keepends=True)[:-10]))
    run = subprocess.run(["vvp", "-n", str(bench), f"+table={path}", "+max_words=100"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "finished = 1" not in run.stdout


# ------------------------------------------------------------------------------
# committed cases
# ------------------------------------------------------------------------------

def test_cases_are_as_generated(tmp_path):
    assert cases.main([str(tmp_path)]) == 0
    for name, _, _ in cases.cases():
        made = tmp_path / f"{name}.tab"
        assert filecmp.cmp(made, ROOT / "tests" / "cases" / f"{name}.tab", shallow=False), name


# what each bench case is named for, under the training rule
# case table, registers, boost, trim, calibrated trim, lock attempts, flags
@pytest.mark.parametrize("name, registers, boost, trim, calibrated, attempts, flags", [
    ("logic_typical",        {},                       3, 259, 256, 1, (0, 0, 0, 0)),
    ("logic_offset_half",    {},                       3, 229, 224, 1, (0, 0, 0, 0)),
    ("logic_offset_half",    {"cal_timeout": 300},     3, 229, 256, 7, (1, 0, 0, 0)),
    ("logic_offset_far",     {"search_timeout": 5000}, 5, 320, 320, 1, (0, 0, 1, 0)),
    ("logic_closed_default", {},                       7, 251, 256, 3, (1, 0, 0, 0)),
    ("logic_margin_one",     {},                       3, 256, 256, 1, (0, 0, 0, 0)),
    ("logic_margin_one",     {"margin": 0},            6, 256, 256, 1, (0, 0, 0, 0)),
    ("logic_margin_equal",   {},                       3, 256, 256, 1, (0, 0, 0, 0)),
    ("logic_margin_over",    {},                       6, 256, 256, 1, (0, 0, 0, 0)),
    ("logic_margin_reverse", {},                       3, 256, 256, 1, (0, 0, 0, 0)),
    ("logic_dac_high",       {},                       5, 256, 256, 8, (1, 1, 0, 1)),
    ("logic_dac_low",        {},                       5, 256, 256, 8, (1, 1, 0, 1)),
])
def test_case_behaviour(name, registers, boost, trim, calibrated, attempts, flags):
    result = training.train(training.read_table(ROOT / "tests" / "cases" / f"{name}.tab"), **registers)
    assert (result["boost_code"], result["trim_code"], result["calibrated_trim"]) == (boost, trim, calibrated)
    assert result["lock_attempts"] == attempts
    assert tuple(result[flag] for flag in training.FLAGS) == flags


def test_driver_fails_without_a_table(tmp_path):
    run = subprocess.run(["tclsh", str(ROOT / "bench" / "logic.tcl"), "-table", str(tmp_path / "none.tab")],
                         capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
