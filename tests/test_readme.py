# ==============================================================================
# test_readme.py  README tables and plot captions from a sign-off run
# ==============================================================================

import re
import shutil
import struct
import subprocess
import zlib
from pathlib import Path

import pytest

from rufrx import provenance, readme
from rufrx.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIGS = ["tests/cases/readme_config.toml", "tests/cases/readme_tia.toml"]


def png(path):
    """A 1 by 1 white PNG."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    data = (provenance.SIGNATURE + chunk(b"IHDR", header) +
            chunk(b"IDAT", zlib.compress(b"\x00\xff")) + chunk(b"IEND", b""))
    Path(path).write_bytes(data)


@pytest.fixture
def work(tmp_path, monkeypatch):
    """Run folder, README, datasheet and stamped plots in a folder outside git."""
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build" / "signoff"
    shutil.copytree(CASES / "readme_run", build)
    plots = tmp_path / "doc"
    plots.mkdir()
    for name, *_ in readme.PLOTS:
        png(plots / name)
        provenance.stamp(plots / name, f"`make plots` from run {name[:-4]}")
    shutil.copy(CASES / "readme_template.md", tmp_path / "README.md")
    shutil.copy(CASES / "readme_datasheet.rst", tmp_path / "datasheet.rst")
    return tmp_path


def generate(work, *extra):
    return readme.main([str(work / "build" / "signoff"), "--config", CONFIGS[0], "--config", CONFIGS[1],
                        "--run", "abc1234", "--readme", str(work / "README.md"),
                        "--datasheet", str(work / "datasheet.rst"), "--plots", str(work / "doc"), *extra])


def table(text, block):
    body = text.split(f"<!-- {block}-start -->")[1].split(f"<!-- {block}-end -->")[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in body.splitlines() if line.startswith("|")]
    header = rows[0]
    return {line[0]: dict(zip(header, line)) for line in rows[2:]}


def outside(text):
    """The text with every generated block taken out."""
    return re.sub(r"(<!-- (\w+)-start -->).*?(<!-- \2-end -->)", r"\1\3", text, flags=re.S)


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

def test_each_figure_in_its_cell(work):
    assert generate(work) == 0
    rows = table((work / "README.md").read_text(), "results")
    cells = lambda label: tuple(rows[label][corner] for corner in ("tt", "ss", "ff"))
    assert cells("inner eye height at the slicer inputs (mVppd)") == ("401", "203", "603")
    assert cells("eye width at the slicer inputs (UI)") == ("0.844", "0.703", "0.891")
    assert cells("crosstalk closure at the CTLE output (%)") == ("11.11", "22.22", "5.55")
    assert cells("input-referred noise (nArms)") == ("410", "449", "371")
    assert cells("TIA bandwidth (GHz)") == ("1.282", "1.007", "1.555")
    assert cells("long-run eye height (mVppd)") == ("390", "172", "581")
    assert cells("long-run eye width (UI)") == ("0.828", "0.641", "0.859")
    assert cells("least saturation margin (mV)") == ("91.3", "55.5", "110.1")
    assert cells("CTLE code, trim code that training chose") == ("5, 257", "4, 255", "6, 258")
    assert cells("bit errors, of bits compared") == ("0 of 144", "0 of 136", "**2** of 130")
    assert cells("margin at 1e-12 (mV)") == ("101", "**-3**", "161")


def test_rows_run_at_one_corner_by_design(work):
    assert generate(work) == 0
    rows = table((work / "README.md").read_text(), "results")
    energy = rows["energy (pJ/bit)"]
    assert (energy["tt"], energy["ss"], energy["ff"]) == ("4.57", "", "")
    assert energy["limit"] == "at most 16 at tt"
    overload = rows["overload, bit errors at 1.6 mApp"]
    assert (overload["tt"], overload["ss"], overload["ff"]) == ("", "**12** of 141", "")
    assert overload["limit"] == "at most 0 at ss (stretch)"


def test_limits_and_sources(work):
    assert generate(work) == 0
    rows = table((work / "README.md").read_text(), "results")
    assert rows["eye width at the slicer inputs (UI)"]["limit"] == "at least 0.6"
    assert rows["least saturation margin (mV)"]["limit"] == "at least 50 (project)"
    assert rows["eye width at the slicer inputs (UI)"]["source"] == "extracted TIA"
    assert rows["TIA bandwidth (GHz)"]["source"] == "extracted TIA"
    assert rows["long-run eye height (mVppd)"]["source"] == "model"


def test_lane_figures_without_a_row(work):
    assert generate(work) == 0
    rows = table((work / "README.md").read_text(), "results")
    difference = rows["model's eye width less the transistors', same bits (UI)"]
    assert (difference["tt"], difference["ss"], difference["ff"]) == ("0.016", "**0.047**", "**0.031**")
    assert difference["limit"] == "at most 0.03 (project, no row yet)"
    less = rows["long-run eye width less the width difference (UI)"]
    assert (less["tt"], less["ss"], less["ff"]) == ("0.812", "**0.594**", "0.828")
    assert less["limit"] == "at least 0.6 (project, no row yet)"
    assert less["source"] == "model and extracted TIA"


def test_run_before_the_new_lane_figure(work):
    for corner in ("tt", "ss", "ff"):
        log = work / "build" / "signoff" / "rufrx" / "spec" / "lane" / corner / "command.log"
        log.write_text("".join(line for line in log.read_text().splitlines(True)
                               if not line.startswith("longrun_width_less_difference_ui")))
    assert generate(work) == 0
    rows = table((work / "README.md").read_text(), "results")
    assert "long-run eye width less the width difference (UI)" not in rows
    assert "model's eye width less the transistors', same bits (UI)" in rows


def test_run_named_above_the_table(work):
    assert generate(work) == 0
    text = (work / "README.md").read_text()
    block = text.split("<!-- results-start -->")[1].split("<!-- results-end -->")[0]
    assert "from the sign-off run of abc1234," in " ".join(block.split("| figure")[0].split())
    assert "generated by make datasheet" in block


def test_verdicts_and_flow(work):
    assert generate(work) == 0
    text = (work / "README.md").read_text()
    assert ("the configuration `rufrx` ended `SIGNOFF PASS` and the configuration `tia` ended "
            "`SIGNOFF OPEN`") in " ".join(text.split())
    flow = table(text, "flow")
    assert flow["worst hold slack at fast (ns)"]["value"] == "0.069"
    assert flow["worst setup slack at slow (ns)"]["value"] == "0.745"
    oppoint = table(text, "oppoint")
    assert (oppoint["`ctle_out`"]["tt (V)"], oppoint["`ctle_out`"]["ss (V)"]) == ("0.943", "0.895")
    assert oppoint["`tia_in`"]["ss margin (mV)"] == "56"


def test_text_outside_the_markers_unchanged(work):
    before = (work / "README.md").read_text()
    assert generate(work) == 0
    after = (work / "README.md").read_text()
    assert "old results" not in after
    assert outside(after) == outside(before)
    sheet = (work / "datasheet.rst").read_text()
    original = (CASES / "readme_datasheet.rst").read_text()
    assert sheet.split(".. plots-start")[0] == original.split(".. plots-start")[0]
    assert sheet.split(".. plots-end")[1] == original.split(".. plots-end")[1]
    assert generate(work) == 0
    assert (work / "README.md").read_text() == after


# ------------------------------------------------------------------------------
# missing figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path, line", [
    ("rufrx/spec/values.csv", "eye_height,ss,"),
    ("rufrx/spec/values.csv", "energy,tt,"),
    ("rufrx/spec/values.csv", "prbs_bits,ff,"),
    ("tia/spec/values.csv", "bandwidth,ff,"),
    ("rufrx/spec/model/ff/command.log", "eye_width_ui ="),
    ("rufrx/spec/overload/ss/command.log", "bits_checked ="),
    ("rufrx/spec/lane/ss/command.log", "width_difference_ui ="),
    ("rufrx/spec/lane/ff/command.log", "longrun_width_less_difference_ui ="),
    ("rufrx/spec/lane/tt/command.log", "trim_code ="),
])
def test_missing_figure_fails(work, path, line):
    file = work / "build" / "signoff" / path
    lines = file.read_text().splitlines(True)
    kept = [text for text in lines if not text.startswith(line)]
    assert len(kept) == len(lines) - 1
    file.write_text("".join(kept))
    before = (work / "README.md").read_text()
    assert generate(work) == 1
    assert (work / "README.md").read_text() == before


@pytest.mark.parametrize("path", ["rufrx/report.json", "rufrx/spec/oppoint/ff/oppoint.md",
                                  "rufrx/spec/model/tt/command.log"])
def test_missing_file_fails(work, path):
    (work / "build" / "signoff" / path).unlink()
    assert generate(work) == 1


def test_unstamped_plot_fails(work):
    png(work / "doc" / "eye_ss.png")
    assert generate(work) == 1


@pytest.mark.parametrize("change", [
    ("<!-- results-end -->\n", ""),
    ("<!-- flow-start -->\n", "<!-- flow-start -->\n<!-- flow-start -->\n"),
])
def test_broken_markers_fail(work, change):
    path = work / "README.md"
    path.write_text(path.read_text().replace(*change))
    assert generate(work) == 1


def test_end_before_start_fails():
    with pytest.raises(DatasheetError):
        readme.replace_block("<!-- a-end -->\n<!-- a-start -->", "a", "body", readme.markdown_comment)


# ------------------------------------------------------------------------------
# captions and stamps
# ------------------------------------------------------------------------------

def test_captions_name_each_plot_run(work):
    assert generate(work) == 0
    text = " ".join((work / "README.md").read_text().split())
    assert "![eye at ss](doc/eye_ss.png)" in text
    assert ("Eye at the slicer inputs at ss, lane bench (extracted TIA), drawn by `make plots` "
            "from run eye_ss.") in text
    sheet = " ".join((work / "datasheet.rst").read_text().split())
    assert ".. figure:: tia_layout.png" in sheet
    assert "(GDS of make layout), drawn by ``make plots`` from run tia_layout." in sheet


def test_stamp_replaces_the_last(tmp_path):
    path = tmp_path / "plot.png"
    png(path)
    with pytest.raises(provenance.ProvenanceError):
        provenance.read_stamp(path)
    provenance.stamp(path, "first run")
    provenance.stamp(path, "second run")
    assert provenance.read_stamp(path) == "second run"
    assert path.read_bytes().count(provenance.KEY.encode()) == 1
    assert path.read_bytes().endswith(b"IEND\xaeB`\x82")


def test_stamp_of_no_png_fails(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(b"GIF89a")
    with pytest.raises(provenance.ProvenanceError):
        provenance.stamp(path, "run")


def test_run_outside_git_needs_a_name(tmp_path):
    with pytest.raises(provenance.ProvenanceError):
        provenance.run_name(tmp_path / "build" / "signoff")
    assert provenance.run_name(tmp_path / "build" / "signoff", "abc1234") == "the sign-off run of abc1234"


def test_tree_changes_under_doc_do_not_count(tmp_path):
    def run(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)
    run("init", "-q")
    run("config", "user.email", "lane@example.com")
    run("config", "user.name", "lane")
    (tmp_path / "doc").mkdir()
    for name in ("README.md", "doc/eye_tt.png", "bench.sp"):
        (tmp_path / name).write_text("first\n")
    run("add", ".")
    run("commit", "-q", "-m", "first")
    commit = provenance.git(tmp_path, "rev-parse", "--short", "HEAD")
    (tmp_path / "README.md").write_text("second\n")
    (tmp_path / "doc" / "eye_tt.png").write_text("second\n")
    assert provenance.tree_name(tmp_path) == f"the tree of {commit}"
    (tmp_path / "bench.sp").write_text("second\n")
    assert provenance.tree_name(tmp_path) == f"the tree of {commit} with local changes"


def test_configured_row_takes_over_from_the_log(work):
    config = work / "config.toml"
    config.write_text((CASES / "readme_config.toml").read_text() + '''
[[spec]]
name   = "width_difference"
figure = "lane.width_difference_ui"
max    = 0.05
unit   = "UI"
about  = "model's eye width less the transistors'"
''')
    values = work / "build" / "signoff" / "rufrx" / "spec" / "values.csv"
    with open(values, "a") as text:
        text.write("width_difference,tt,0.021,UI,schematic\nwidth_difference,ss,0.062,UI,schematic\n")
    arguments = [str(work / "build" / "signoff"), "--config", str(config), "--config", CONFIGS[1],
                 "--run", "abc1234", "--readme", str(work / "README.md"), "--plots", str(work / "doc")]
    # the configured row runs at ff too, and the run has no figure there
    assert readme.main(arguments) == 1
    with open(values, "a") as text:
        text.write("width_difference,ff,0.008,UI,schematic\n")
    assert readme.main(arguments) == 0
    row = table((work / "README.md").read_text(), "results")[
        "model's eye width less the transistors', same bits (UI)"]
    assert (row["tt"], row["ss"], row["ff"]) == ("0.021", "**0.062**", "0.008")
    assert row["limit"] == "at most 0.05 (project)"
    assert row["source"] == "model and extracted TIA"
