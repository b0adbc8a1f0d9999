# ==============================================================================
# test_bondwire.py  bond-wire generator
# ==============================================================================

from pathlib import Path

import pytest

from rufrx import bondwire

ROOT = Path(__file__).resolve().parent.parent


def test_one_millimetre_gold_wires_at_100um():
    # 1.0 mm long, 25 um diameter, 100 um pitch: 0.87 nH self, 0.42 nH mutual,
    # 13.5 fF between wires (plan, section 3)
    values = bondwire.parameters(1.0e-3, 25e-6, 100e-6)
    assert values["self"] == pytest.approx(0.865e-9, rel=0.01)
    assert values["mutual_near"] == pytest.approx(0.419e-9, rel=0.01)
    assert values["capacitance"] == pytest.approx(13.5e-15, rel=0.01)
    assert values["mutual_far"] < values["mutual_near"]
    assert values["resistance"] == pytest.approx(0.0497, rel=0.01)


def test_inductance_grows_with_length_and_falls_with_pitch():
    short = bondwire.parameters(0.5e-3, 25e-6, 100e-6)
    wide = bondwire.parameters(1.0e-3, 25e-6, 200e-6)
    assert short["self"] < 0.5 * 0.865e-9 * 1.01
    assert wide["mutual_near"] == pytest.approx(bondwire.parameters()["mutual_far"])


def test_committed_subcircuit_is_the_generated_one():
    committed = (ROOT / "bench" / "bondwire.sp").read_text()
    assert committed == bondwire.subcircuit()
    assert "generated" in committed.splitlines()[1]
