# ==============================================================================
# test_datasheet.py  datasheet tables from a sign-off run
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from rufrx import datasheet
from rufrx.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet_config.toml"


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG, ROOT)


def rows_of(config, values_path, pending=()):
    figures = datasheet.read_values(values_path, config)
    return {row["name"]: datasheet.judge(row, config, figures, set(pending)) for row in config["spec"]}


def spec_folder(tmp_path, values=None):
    spec = tmp_path / "spec"
    for corner in datasheet.CORNERS:
        (spec / "lane" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_lane.log", spec / "lane" / corner / "command.log")
        (spec / "lane" / corner / "cpu.txt").write_text("2938.00 6.54\n")
        (spec / "oppoint" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_oppoint.md", spec / "oppoint" / corner / "oppoint.md")
    shutil.copy(values or CASES / "datasheet_values.csv", spec / "values.csv")
    return spec


# ------------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------------

def test_known_rows(config):
    rows = rows_of(config, CASES / "datasheet_values.csv", ["case:spec:closure", "case:spec:slack"])
    cells, status = rows["eye_height"]
    assert (cells["tt"], cells["ss"], cells["ff"], status) == ("359.3", "197.8", "568.7", "met")
    cells, status = rows["closure"]
    assert cells["ss"] == "**29.66**" and cells["tt"] == "21.69"
    assert status == "unmet, pending"
    cells, status = rows["energy"]
    assert (cells["tt"], cells["ss"], cells["ff"]) == ("4.645", "n/a", "n/a")
    cells, status = rows["margin"]
    assert status == "unmet, stretch" and cells["ss"] == "**-6.09**"
    cells, status = rows["slack"]
    assert (cells["tt"], status) == ("not run", "not run, pending")
    cells, status = rows["headroom"]
    assert status == "not run"


def test_samples_give_the_worst_a_corner(config):
    cells, status = rows_of(config, CASES / "datasheet_values.csv")["offset"]
    assert cells["tt"] == "6.488 (3)"
    assert cells["ss"] == "**13.5 (3)**"
    assert cells["ff"] == "2.714 (3)"
    assert status == "unmet"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(config, order):
    high = {"name": "r", "max": 10}
    low = {"name": "r", "min": 10}
    assert datasheet.worst(high, [3.0, 7.0][::order]) == 7.0
    assert datasheet.worst(low, [3.0, 7.0][::order]) == 3.0


@pytest.mark.parametrize("order", [1, -1])
def test_sample_order_does_not_matter(config, tmp_path, order):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0]] + lines[1:][::order]) + "\n")
    cells, _ = rows_of(config, path)["offset"]
    assert cells["ss"] == "**13.5 (3)**"
    cells, _ = rows_of(config, path)["eye_height"]
    assert cells["ss"] == "197.8"


def test_sources(config):
    source = {row["name"]: datasheet.source_of(row, config) for row in config["spec"]}
    assert source["eye_height"] == "extracted layout"
    assert source["closure"] == "schematic"
    assert source["margin"] == "model"
    assert source["slack"] == "routed logic"
    assert source["headroom"] == "no bench yet"
    analog = dict(config, kind="analog")
    assert datasheet.source_of(config["spec"][1], analog) == "extracted layout"


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    ("row,where,value,unit,netlist", "row,place,value,unit,netlist"),
    ("eye_height,ss,197.75,", "eye_height,ss,1o7.75,"),
    ("eye_height,ss,197.75,mVppd", "eye_height,ss,197.75,mV"),
    ("eye_height,ss,", "eye_height,sf,"),
    ("energy,tt,4.645", "energies,tt,4.645"),
    ("margin,ff,178.26,mV,schematic", "margin,ff,178.26,mV"),
    ("margin,ff,178.26", "margin,ff,nan"),
])
def test_garbled_values_fail(config, tmp_path, change):
    text = (CASES / "datasheet_values.csv").read_text()
    assert change[0] in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(DatasheetError):
        datasheet.read_values(path, config)


def test_missing_values_fail(config, tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv", config)
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "empty.csv", config)


def test_missing_config_fails():
    with pytest.raises(DatasheetError):
        datasheet.load_config("tests/cases/datasheet_absent.toml", ROOT)


def test_garbled_oppoint_fails(tmp_path):
    path = tmp_path / "oppoint.md"
    path.write_text((CASES / "datasheet_oppoint.md").read_text().replace("0.925", "high"))
    with pytest.raises(DatasheetError):
        datasheet.read_oppoint(path)
    with pytest.raises(DatasheetError):
        datasheet.read_oppoint(tmp_path / "absent.md")


def test_lane_log_without_codes_fails(tmp_path):
    spec = spec_folder(tmp_path)
    log = spec / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("trim_code = 257\n", ""))
    with pytest.raises(DatasheetError):
        datasheet.training(spec)


# ------------------------------------------------------------------------------
# whole file
# ------------------------------------------------------------------------------

def test_cpu_of_lane_and_samples(tmp_path):
    spec = spec_folder(tmp_path)
    for sample, seconds in ((1, 100.5), (2, 150.0)):
        folder = spec / "offset" / f"ss_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"residual_mv = 1.0\ncpu_s = {seconds}\n")
    table = {bench: (seconds, runs) for _, bench, seconds, runs in datasheet.cpu_table([("case", spec)])}
    # the whole process tree, not the sum of the parts that the log also prints
    assert table["lane"][0]["tt"] == pytest.approx(3740.2)
    assert table["offset"] == ({"ss": 250.5}, 2)
    assert table["oppoint"] == ({"tt": None, "ss": None, "ff": None}, 1)


def test_command_writes_every_part(tmp_path, monkeypatch):
    spec = spec_folder(tmp_path)
    output = tmp_path / "rows.rst"
    monkeypatch.chdir(ROOT)
    assert datasheet.main([str(spec / "values.csv"), "--config", CONFIG, "--run", "abc1234",
                           "--pending", str(CASES / "datasheet_pending"), "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by 'make datasheet'")
    for part in ("rows", "about", "training", "oppoint", "cpu"):
        assert f".. {part}-start" in text and f".. {part}-end" in text
    assert "sign-off run of abc1234" in text
    assert "``closure``" in text and "unmet, pending" in text
    assert "0.6654         20 30 40 50 60 70 80 90" in text


def test_command_fails_without_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "values.csv"
    shutil.copy(CASES / "datasheet_values.csv", path)
    assert datasheet.main([str(path), "--config", CONFIG, "--run", "abc1234",
                           "--pending", str(CASES / "datasheet_pending"),
                           "--output", str(tmp_path / "rows.rst")]) == 1
