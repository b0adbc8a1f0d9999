# ==============================================================================
# test_parasitics.py  thinning of the extracted TIA
# ==============================================================================

import pytest

from rufrx import parasitics

NETLIST = """* tia, extracted by Magic
.subckt tia in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=1u
C0 in vss 0.04f
C1 in out 0.05f
C2 out vss 12f
C3 in out 30a
.ends
.subckt other a b
C0 a b 0.01f
.ends
"""


def test_only_small_capacitors_of_the_cell_go():
    text, dropped, total = parasitics.thin(NETLIST, "tia", 0.05e-15)
    assert dropped == 2
    assert total == pytest.approx(0.07e-15)
    assert "C1 in out 0.05f" in text and "C2 out vss 12f" in text
    assert "C0 in vss" not in text and "C3" not in text
    assert "X0 out in vss vss" in text
    assert "C0 a b 0.01f" in text


@pytest.mark.parametrize("text, value", [("12f", 12e-15), ("0.19p", 0.19e-12), ("30a", 30e-18), ("1e-15", 1e-15)])
def test_values_with_their_scale(text, value):
    assert parasitics.farads(text) == pytest.approx(value)


def test_garbled_value_fails():
    with pytest.raises(parasitics.NetlistError):
        parasitics.thin(NETLIST.replace("12f", "twelve"), "tia", 0.05e-15)


def test_missing_cell_fails():
    with pytest.raises(parasitics.NetlistError):
        parasitics.thin(NETLIST, "ctle", 0.05e-15)


def test_unterminated_cell_fails():
    with pytest.raises(parasitics.NetlistError):
        parasitics.thin(NETLIST.split(".ends")[0], "tia", 0.05e-15)
