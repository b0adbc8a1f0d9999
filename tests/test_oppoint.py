# ==============================================================================
# test_oppoint.py  interface levels and headroom
# ==============================================================================

import pytest

from rufrx import oppoint

NETLIST = """
.subckt stage inp inn outp outn vdd vss ibias
xmpair1 outn inp tail vss sg13_lv_nmos w=4u l=0.13u $ pair
xmpair2 outp inn tail vss sg13_lv_nmos w=4u l=0.13u
xmtail  tail ibias vss vss sg13_lv_nmos
+ w=2u l=1u
xsswitch a b c vss sg13_lv_nmos w=1u l=0.13u
xrload vdd outp vss rppd w=1u l=2u
.ends stage
.subckt tia in in_dummy outp outn vdd vss ibias
xmcg out in vss vss sg13_lv_nmos w=1u l=1u
xmload vdd vdd out vdd sg13_lv_pmos w=1u l=1u
.ends tia
.subckt empty a b
.ends empty
.subckt la inp inn outp outn vdd vss
xstage1 inp inn out1p out1n vdd vss ib stage
xstage2 out1p out1n out2p out2n vdd vss ib stage
xstage3 out2p out2n outp outn vdd vss ib stage
xtrim a b empty
.ends la
.subckt afe a b
xtia in dummy tia_outp tia_outn vdd vss ib tia
xctle tia_outp tia_outn ctle_outp ctle_outn vdd vss ib stage
xla ctle_outp ctle_outn outp outn vdd vss la
.ends afe
.subckt lane a b
xafe a b afe
.ends lane
"""


def circuits():
    return oppoint.subcircuits(NETLIST)


def test_only_named_amplifying_devices_are_found():
    found = {path: model for path, model, _ in oppoint.amplifying(circuits())}
    assert "xlane.xafe.xla.xstage2.xmtail" in found
    assert "xlane.xafe.xtia.xmload" in found
    assert found["xlane.xafe.xtia.xmload"] == "sg13_lv_pmos"
    assert not any(path.endswith("xsswitch") for path in found)
    assert len(found) == 2 + 3 * 4


def log_with(margins, default=0.3, text=NETLIST, placed=None, iref=0.639):
    lines = []
    for _, nets, _ in oppoint.INTERFACES:
        lines.extend(f"v({net}) = 8.500000e-01" for net in nets)
    lines.append(f"v(iref) = {iref:.6e}")
    for _, model, probed in oppoint.amplifying(oppoint.subcircuits(text), placed):
        for path in probed:
            lines.append(f"{oppoint.vector(path, model)} = {margins.get(path, default):.6e}")
    return "\n".join(lines)


@pytest.mark.parametrize("low, high", [
    ("xlane.xafe.xla.xstage1.xmpair1", "xlane.xafe.xla.xstage3.xmtail"),
    ("xlane.xafe.xla.xstage3.xmtail", "xlane.xafe.xla.xstage1.xmpair1"),
])
def test_least_margin_is_found_in_either_order(low, high):
    rows, _, least, device = oppoint.report(circuits(), log_with({low: 0.021, high: 0.05}))
    assert least == pytest.approx(0.021)
    assert device == low
    by_key = {key: margin for key, _, margin, _ in rows}
    assert by_key["la2_out"] == pytest.approx(0.021 if "stage3" in low else 0.05)


def test_negative_margin_is_kept_negative():
    _, _, least, _ = oppoint.report(circuits(), log_with({"xlane.xafe.xtia.xmcg": -0.04}))
    assert least == pytest.approx(-0.04)


def test_missing_value_fails():
    log = "\n".join(line for line in log_with({}).splitlines() if "xmcg" not in line)
    with pytest.raises(oppoint.NetlistError):
        oppoint.report(circuits(), log)


def test_iref_pin_level_is_its_own():
    # the pin's level differs from every interface's 0.85 V
    _, pins, _, _ = oppoint.report(circuits(), log_with({}, iref=0.755))
    assert pins == [("iref_pin", pytest.approx(0.755))]


def test_missing_iref_pin_fails():
    log = "\n".join(line for line in log_with({}).splitlines() if not line.startswith("v(iref)"))
    with pytest.raises(oppoint.NetlistError, match=r"v\(iref\)"):
        oppoint.report(circuits(), log)


def test_missing_subcircuit_fails():
    with pytest.raises(oppoint.NetlistError):
        oppoint.amplifying(oppoint.subcircuits(NETLIST.replace(".subckt tia", ".subckt tia_renamed")))


def test_probes_start_with_an_operating_point():
    text = oppoint.probes(circuits())
    assert text.splitlines()[0] == "op"
    assert "print @n.xlane.xafe.xtia.xmload.nsg13_lv_pmos[vsat]" in text
    assert "print v(iref)" in text.splitlines()


# ------------------------------------------------------------------------------
# extracted blocks
# ------------------------------------------------------------------------------

SCHEMATIC_TIA = """
.subckt tia in in_dummy outp outn vdd vss ibias
xmcg out in vss vss sg13_lv_nmos w=2u l=1u ng=2
xmload vdd vdd out vdd sg13_lv_pmos w=1u l=1u
xrbig vdd out vss rppd w=1u l=2u
.ends tia
"""

# two fingers of xmcg, one with drain and source swapped, and renumbered
EXTRACTED_TIA = """
.subckt tia in in_dummy outp outn vdd vss ibias
X0 out in vss vss sg13_lv_nmos ad=1p w=1u l=1u pre_layout=0
X1 vdd vdd out vdd sg13_lv_pmos w=1u l=1u
X2 vss in out vss sg13_lv_nmos w=1u l=1u
X3 vdd out vss rppd l=2u w=1u
C0 out vss 1.5f
.ends tia
"""


def extracted(text=EXTRACTED_TIA):
    netlist = NETLIST.split(".subckt tia")[0] + NETLIST.split(".ends tia")[1] + text
    return netlist, oppoint.subcircuits(netlist)


def test_extracted_fingers_are_placed_on_the_schematic_device():
    netlist, found = extracted()
    placed = oppoint.placements(found, oppoint.subcircuits(SCHEMATIC_TIA))
    assert sorted(placed["tia"]["xmcg"]) == ["x0", "x2"]
    assert placed["tia"]["xmload"] == ["x1"]
    paths = {path: probed for path, _, probed in oppoint.amplifying(found, placed)}
    assert sorted(paths["xlane.xafe.xtia.xmcg"]) == ["xlane.xafe.xtia.x0", "xlane.xafe.xtia.x2"]


@pytest.mark.parametrize("low, high", [("x0", "x2"), ("x2", "x0")])
def test_worst_finger_sets_the_margin(low, high):
    netlist, found = extracted()
    placed = oppoint.placements(found, oppoint.subcircuits(SCHEMATIC_TIA))
    log = log_with({f"xlane.xafe.xtia.{low}": 0.012, f"xlane.xafe.xtia.{high}": 0.09},
                   text=netlist, placed=placed)
    _, _, least, device = oppoint.report(found, log, placed)
    assert least == pytest.approx(0.012)
    assert device == "xlane.xafe.xtia.xmcg"


def test_extracted_device_on_other_nets_fails():
    _, found = extracted(EXTRACTED_TIA.replace("X2 vss in out", "X2 vss in vdd"))
    with pytest.raises(oppoint.NetlistError, match="x2"):
        oppoint.placements(found, oppoint.subcircuits(SCHEMATIC_TIA))


def test_missing_finger_fails():
    _, found = extracted(EXTRACTED_TIA.replace("X2 vss in out vss sg13_lv_nmos w=1u l=1u\n", ""))
    with pytest.raises(oppoint.NetlistError, match="xmcg"):
        oppoint.placements(found, oppoint.subcircuits(SCHEMATIC_TIA))


def test_schematic_netlist_needs_no_placement():
    placed = oppoint.placements(circuits(), circuits())
    assert placed == {}


def test_garbled_width_fails():
    _, found = extracted(EXTRACTED_TIA.replace("X1 vdd vdd out vdd sg13_lv_pmos w=1u", "X1 vdd vdd out vdd sg13_lv_pmos w=wide"))
    with pytest.raises(oppoint.NetlistError):
        oppoint.placements(found, oppoint.subcircuits(SCHEMATIC_TIA))
