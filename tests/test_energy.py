# ==============================================================================
# test_energy.py  energy split netlist and arithmetic
# ==============================================================================

import numpy as np
import pytest

from rufrx import energy
from rufrx.waves import WaveError

UI = energy.UI
VDD = 1.2

PARTS = """* parents
.subckt la inp inn outp outn vdd vss ib
xstage1 inp inn mp mn vdd vss ib la_stage
xstage2 mp mn outp outn vdd vss ib la_stage
+ scale=3 neutral=1.9
.ends la
.subckt afe in outp outn vdd vss ib
xtia in tp tn vdd vss ib tia
xla tp tn outp outn vdd vss ib la
.ends afe
.subckt lane in clk q vdd vss
xbias iref ib vdd vss bias
xafe in sp sn vdd vss ib afe
xslicer0 sp sn clk q qb vdd vss slicer
rload q vss 1k
.ends lane
"""


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

def test_every_leaf_gets_its_own_source():
    text, sources = energy.split_supplies(PARTS)
    vectors = {vector: cell for vector, cell, _ in sources}
    assert vectors == {
        "i(v.xlane.vsupply_xbias)": "bias",
        "i(v.xlane.xafe.vsupply_xtia)": "tia",
        "i(v.xlane.xafe.xla.vsupply_xstage1)": "la_stage",
        "i(v.xlane.xafe.xla.vsupply_xstage2)": "la_stage",
        "i(v.xlane.vsupply_xslicer0)": "slicer",
    }
    assert "xstage2 mp mn outp outn vdd_xstage2 vss ib la_stage scale=3 neutral=1.9" in text
    assert "vsupply_xstage2 vdd vdd_xstage2 0" in text
    assert "xafe in sp sn vdd vss ib afe_split" in text
    assert "xla tp tn outp outn vdd vss ib la_split" in text
    assert "rload q vss 1k" in text


def test_split_subcircuits_are_not_nested():
    text, _ = energy.split_supplies(PARTS)
    depth = 0
    for line in text.splitlines():
        if line.startswith(".subckt"):
            depth += 1
            assert depth == 1
        elif line.startswith(".ends"):
            depth -= 1
    assert depth == 0
    assert text.count(".subckt lane_split") == 1


def test_missing_parent_fails():
    with pytest.raises(energy.NetlistError):
        energy.split_supplies(PARTS.replace(".subckt la ", ".subckt lx "))


def test_unclosed_subcircuit_fails():
    with pytest.raises(energy.NetlistError):
        energy.split_supplies(PARTS.replace(".ends lane\n", ""))


# ------------------------------------------------------------------------------
# energy per bit
# ------------------------------------------------------------------------------

SOURCES = [
    ("i(v.xlane.vsupply_xbias)", "bias", "xlane.xbias"),
    ("i(v.xlane.xafe.vsupply_xtia)", "tia", "xlane.xafe.xtia"),
    ("i(v.xlane.vsupply_xslicer0)", "slicer", "xlane.xslicer0"),
    ("i(v.xlane.vsupply_xslicer1)", "slicer", "xlane.xslicer1"),
]


def table(bits=50, currents=(0.3e-3, 2.0e-3, 0.1e-3, 0.2e-3), extra=0.0, clock_current=-0.05e-3):
    time = np.linspace(0, bits * UI, 2001)
    columns = {"time": time}
    for (vector, _, _), current in zip(SOURCES, currents):
        columns[vector] = np.full_like(time, current)
    columns["i(vdd)"] = np.full_like(time, -(sum(currents) + energy.IREF + extra))
    for phase in range(4):
        columns[f"v(clk{phase})"] = np.full_like(time, 0.6)
        columns[f"i(vclock{phase})"] = np.full_like(time, clock_current)
    return columns


def test_known_split():
    # 2 mA at 1.2 V over a 400 ps bit is 0.96 pJ; each clock pin takes 0.05 mA
    # at 0.6 V, 0.012 pJ a bit
    split = energy.energy_split(table(), SOURCES, VDD, 50)
    assert split["cells"]["tia"] == pytest.approx(0.96e-12, rel=1e-9)
    assert split["cells"]["bias"] == pytest.approx(0.144e-12, rel=1e-9)
    assert split["cells"]["slicer"] == pytest.approx(0.144e-12, rel=1e-9)
    assert split["clock"] == pytest.approx(4 * 0.012e-12, rel=1e-9)
    assert split["reference"] == pytest.approx(VDD * energy.IREF * UI, rel=1e-9)
    assert split["total"] == pytest.approx(1.248e-12 + VDD * energy.IREF * UI + 0.048e-12, rel=1e-9)


def test_report_adds_up_and_gives_currents():
    split = energy.energy_split(table(), SOURCES, VDD, 50)
    text = energy.report(split, VDD, 50, 50 * UI)
    figures = dict(line.split(" = ") for line in text.splitlines())
    assert float(figures["energy_tia_pj"]) == pytest.approx(0.96, abs=1e-4)
    assert float(figures["current_tia_ma"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["current_iref_ma"]) == pytest.approx(0.05, abs=1e-4)
    parts = sum(float(value) for name, value in figures.items()
                if name.startswith("energy_") and name != "energy_pj")
    assert parts == pytest.approx(float(figures["energy_pj"]), abs=1e-3)


def test_current_left_unaccounted_fails():
    with pytest.raises(WaveError):
        energy.energy_split(table(extra=0.2e-3), SOURCES, VDD, 50)


def test_a_source_of_the_wrong_sign_fails():
    columns = table()
    columns["i(v.xlane.xafe.vsupply_xtia)"] = -columns["i(v.xlane.xafe.vsupply_xtia)"]
    with pytest.raises(WaveError):
        energy.energy_split(columns, SOURCES, VDD, 50)


def test_missing_vector_fails():
    columns = table()
    del columns["i(v.xlane.vsupply_xbias)"]
    with pytest.raises(WaveError):
        energy.energy_split(columns, SOURCES, VDD, 50)


def test_short_run_fails():
    with pytest.raises(WaveError):
        energy.energy_split(table(bits=20), SOURCES, VDD, 50)


def test_garbled_source_list_fails(tmp_path):
    path = tmp_path / "sources.txt"
    path.write_text("i(v.xlane.vsupply_xbias) bias\n")
    with pytest.raises(WaveError):
        energy.read_sources(path)
    with pytest.raises(WaveError):
        energy.read_sources(tmp_path / "absent.txt")


def test_command_fails_on_missing_table(tmp_path):
    sources = tmp_path / "sources.txt"
    sources.write_text("i(v.xlane.vsupply_xbias) bias xlane.xbias\n")
    assert energy.main(["figures", str(tmp_path / "absent.txt"), str(sources),
                        "--bits", "40", "--vdd", "1.2"]) == 1


def test_limiter_stages_are_reported_apart():
    sources = SOURCES[:2] + [
        ("i(v.xlane.xafe.xla.vsupply_xstage1)", "la_stage", "xlane.xafe.xla.xstage1"),
        ("i(v.xlane.xafe.xla.vsupply_xstage3)", "la_stage", "xlane.xafe.xla.xstage3"),
    ]
    columns = table()
    columns["i(v.xlane.xafe.xla.vsupply_xstage1)"] = columns.pop("i(v.xlane.vsupply_xslicer0)")
    columns["i(v.xlane.xafe.xla.vsupply_xstage3)"] = columns.pop("i(v.xlane.vsupply_xslicer1)")
    split = energy.energy_split(columns, sources, VDD, 50)
    assert split["cells"]["la_stage_xstage1"] == pytest.approx(0.048e-12, rel=1e-9)
    assert split["cells"]["la_stage_xstage3"] == pytest.approx(0.096e-12, rel=1e-9)
    names = [line.split(" = ")[0] for line in energy.report(split, VDD, 50, 50 * UI).splitlines()]
    assert names.index("energy_la_stage_xstage1_pj") < names.index("energy_la_stage_xstage3_pj")
    assert names.index("energy_tia_pj") < names.index("energy_la_stage_xstage1_pj")
