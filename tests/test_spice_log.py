# ==============================================================================
# test_spice_log.py  ngspice log checks of the bench runner
# ==============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def check(tmp_path, log, allowed=""):
    path = tmp_path / "run.log"
    path.write_text(log)
    script = tmp_path / "check.tcl"
    script.write_text(f"source {ROOT}/bench/lib/spice.tcl\n"
                      f"set text [read [open {path}]]\n"
                      f"if {{[catch {{spice::check_log $text deck.sp {path} {{{allowed}}}}} message]}} {{\n"
                      f"    puts \"failed: $message\"\n"
                      f"}} else {{ puts passed }}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True).stdout.strip()


GMIN = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.x1.nr1#i2

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node n.x2.nr1#i1
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Circuit: bench
"""


def test_a_singular_matrix_of_an_abandoned_stepping_passes(tmp_path):
    assert check(tmp_path, GMIN) == "passed"


def test_a_singular_matrix_of_direct_iteration_before_gmin_stepping_passes(tmp_path):
    log = ("Warning: singular matrix:  check node n.x1.nr1#i2\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert check(tmp_path, log) == "passed"


def test_a_singular_matrix_with_no_completed_stepping_fails(tmp_path):
    log = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x1\n"
    assert check(tmp_path, log).startswith("failed: ngspice reported 'Warning: singular matrix")


def test_a_singular_matrix_after_the_operating_point_fails(tmp_path):
    log = GMIN + "Initial Transient Solution\nWarning: singular matrix:  check node n.x3\n"
    assert "n.x3" in check(tmp_path, log)


def test_errors_and_failed_measures_still_fail(tmp_path):
    assert check(tmp_path, GMIN + "Error: no such vector v(x)\n").startswith("failed")
    assert check(tmp_path, GMIN + "doAnalyses: TRAN:  Timestep too small\ntimestep too small\n").startswith("failed")
    assert check(tmp_path, "meas tran delay when v(a)=0.5 failed!\n").startswith("failed: measure delay")
    assert check(tmp_path, "meas tran delay when v(a)=0.5 failed!\n", "delay") == "passed"
