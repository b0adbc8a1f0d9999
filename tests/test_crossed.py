# ==============================================================================
# test_crossed.py  figures, verdicts and corners of the crossed-corner runs
# ==============================================================================

import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def tcl(body):
    # a script file, because tclsh reading stdin exits 0 after an error
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as script:
        script.write(f"source {ROOT}/bench/crossed.tcl\n{body}\n")
        script.flush()
        result = subprocess.run(["tclsh", script.name], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def judge(values, figure, kind, limit, status="ok"):
    return tcl(f"puts [crossed::judge {{{values}}} {status} {figure} {kind} {{{limit}}}]").split()


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def test_figures_from_echo_print_and_meas_lines():
    text = "Circuit: * bias\\nib_tia_ua = 4.98e+01\\nbwhz                =  1.2e+09\\nNo. of Data Rows : 1\\n"
    values = tcl(f'puts [crossed::figures "{text}"]')
    assert values == "ib_tia_ua 4.98e+01 bwhz 1.2e+09"


def test_later_line_wins():
    assert tcl('puts [crossed::figures "a = 1\\na = 2\\n"]') == "a 2"


# ------------------------------------------------------------------------------
# verdicts
# ------------------------------------------------------------------------------

def test_minimum_passes_above_and_misses_below():
    assert judge("eye_height_mv 212", "eye_height_mv", "min", 150) == ["212", "pass"]
    assert judge("eye_height_mv 142", "eye_height_mv", "min", 150) == ["142", "miss"]


def test_maximum_passes_below_and_misses_above():
    assert judge("input_noise_na 427", "input_noise_na", "max", 450) == ["427", "pass"]
    assert judge("input_noise_na 900", "input_noise_na", "max", 450) == ["900", "miss"]


def test_negative_limit_keeps_its_sign():
    assert judge("trim_range_neg_mv -63.8", "trim_range_neg_mv", "max", -64) == ["-63.8", "miss"]
    assert judge("trim_range_neg_mv -64.2", "trim_range_neg_mv", "max", -64) == ["-64.2", "pass"]


def test_missing_garbled_and_failed_runs_fail():
    assert judge("other 1", "eye_height_mv", "min", 150) == ["-", "missing"]
    assert judge("eye_height_mv failed", "eye_height_mv", "min", 150) == ["failed", "garbled"]
    assert judge("eye_height_mv 300", "eye_height_mv", "min", 150, status="failed") == ["-", "failed"]


def test_unknown_kind_is_an_error(tmp_path):
    script = tmp_path / "kind.tcl"
    script.write_text(f"source {ROOT}/bench/crossed.tcl\ncrossed::judge {{a 1}} ok a most 2\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown kind" in result.stderr


# ------------------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------------------

def write_run(folder, status, stdout):
    folder.mkdir(parents=True)
    (folder / "run.txt").write_text(f"command = x\nstatus = {status}\n")
    (folder / "stdout.txt").write_text(stdout)


def test_table_counts_misses_and_failed_runs(tmp_path):
    write_run(tmp_path / "ss_bcs" / "noise", "ok", "input_noise_na = 470\ntransimpedance_kohm = 2.1\n")
    write_run(tmp_path / "ss_bcs" / "oppoint", "failed", "least_headroom_mv = 80\n")
    out = tcl(f"lassign [crossed::table ss_bcs {{ss_bcs {{noise oppoint}}}} {tmp_path}] text bad\n"
              "puts $bad\nputs $text")
    lines = out.splitlines()
    # one miss, and both checks of the failed run
    assert lines[0] == "3"
    assert any("input_noise_na" in line and "miss" in line for line in lines)
    assert any("least_headroom_mv" in line and "failed" in line for line in lines)
    assert any("iref_pin_v" in line and "failed" in line for line in lines)


def test_absent_run_fails(tmp_path):
    out = tcl(f"puts [lindex [crossed::table ss_bcs {{ss_bcs noise}} {tmp_path}] 1]")
    assert out == "2"


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "ss_bcs" / "noise"
    folder.mkdir(parents=True)
    (folder / "run.txt").write_text("command = x\n")
    (folder / "stdout.txt").write_text("input_noise_na = 300\n")
    assert tcl(f"puts [lindex [crossed::read_run {folder}] 0]") == "failed"


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, lines", [
    ("ss_cold", ["mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp -20", "vdd=1.14"]),
    ("ff_hot_low", ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", ".temp 85", "vdd=1.14"]),
    ("ss_bcs", ["mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ss", ".temp 85", "vdd=1.14"]),
    ("ff_wcs", ["mos_ff", "res_wcs", "cap_wcs", "hbt_bcs", "dio_ff", ".temp -20", "vdd=1.26"]),
])
def test_crossing_headers(name, lines, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    header = tcl(f"puts [spice::header {name}]")
    for line in lines:
        assert line in header
    assert sum(line.startswith(".lib ") for line in header.splitlines()) == 6


def test_unknown_corner_is_refused(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "crossed.tcl"), "-corners", "nokit_cold",
                             "-run", "no", "-dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


def test_unknown_bench_is_refused(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "crossed.tcl"), "-benches", "tia_ac",
                             "-run", "no", "-dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown bench" in result.stderr


def test_extracted_tia_reaches_the_lane_benches_only():
    out = tcl("set crossed::tia /x/tia_lane.spice\n"
              "puts [crossed::command oppoint ss_bcs /r]\n"
              "puts [crossed::command ctle_ac ss_bcs /r]\n"
              "set crossed::tia {}\n"
              "puts [crossed::command lane ss_bcs /r]")
    oppoint, ctle, lane = out.splitlines()
    assert oppoint == "tclsh bench/oppoint.tcl -corner ss_bcs -dir /r -tia /x/tia_lane.spice"
    assert ctle == "tclsh bench/sim.tcl bench/ctle_ac.sp ss_bcs /r"
    assert lane == "tclsh bench/lane.tcl -corner ss_bcs -dir /r"


def test_missing_extracted_tia_is_refused(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "crossed.tcl"), "-run", "no",
                             "-dir", str(tmp_path), "-tia", str(tmp_path / "absent.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no extracted TIA" in result.stderr


def test_noise_bench_refuses_a_missing_extracted_tia(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "noise.tcl"), "-corner", "tt",
                             "-dir", str(tmp_path), "-tia", str(tmp_path / "absent.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no extracted TIA" in result.stderr


def test_lane_benches_refuse_a_missing_extracted_tia(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "oppoint.tcl"), "-corner", "tt",
                             "-dir", str(tmp_path), "-tia", str(tmp_path / "absent.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no extracted TIA" in result.stderr
