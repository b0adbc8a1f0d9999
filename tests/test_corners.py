# ==============================================================================
# test_corners.py  design-run corners against the locked table
# ==============================================================================

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def tcl_corner(name, key):
    script = f"source {ROOT}/bench/lib/spice.tcl; puts [spice::corner {name} {key}]"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout.strip()


def test_corners_match_the_limits():
    limits = tomllib.loads((ROOT / "signoff" / "rufrx.limits.toml").read_text())
    assert [corner["name"] for corner in limits["corner"]] == ["tt", "ss", "ff"]
    for corner in limits["corner"]:
        name = corner["name"]
        assert tcl_corner(name, "process") == corner["process"]
        assert float(tcl_corner(name, "vdd")) == corner["vdd"]
        assert float(tcl_corner(name, "temp")) == corner["temp"]
        for key in ("res", "cap", "hbt"):
            assert tcl_corner(name, key) == corner.get(key, "typ")


def test_unknown_corner_fails(tmp_path):
    script = tmp_path / "corner.tcl"
    script.write_text(f"source {ROOT}/bench/lib/spice.tcl\nspice::corner slowest vdd\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner" in result.stderr
