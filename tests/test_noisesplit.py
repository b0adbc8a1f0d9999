# ==============================================================================
# test_noisesplit.py  noise terms summed by device group
# ==============================================================================

import math

import pytest

from rufrx import noisesplit

# two groups of known power, 3 and 4 uV into 5 uV, over 1 kOhm
TERMS = [
    ("onoise_total", 5e-6),
    ("onoise_total_n.xafe.xctle.xmtailp.nsg13_lv_nmos", 2e-6),
    ("onoise_total_n.xafe.xctle.xmtailp.nsg13_lv_nmos_flicker", 1e-6),
    ("onoise_total_n.xafe.xctle.xmtailp.nsg13_lv_nmos_idid", 1.7e-6),
    ("onoise_total_n.xafe.xctle.xmtailn.nsg13_lv_nmos", math.sqrt(5) * 1e-6),
    ("onoise_total_n.xafe.xtia.xrloadmain.nr1", 4e-6),
    ("onoise_total_n.xafe.xtia.xrloadmain.nr1_body thermal noise", 4e-6),
    ("onoise_total_rclock", 0.0),
    ("onoise_total_rclock_thermal", 0.0),
]

GROUPS = """\
# group  devices
ctle_tails  xafe.xctle.xmtailp xafe.xctle.xmtailn
tia         xafe.xtia
slicers     rclock
"""


def raw(terms, plot="Integrated Noise"):
    vectors = [("i(inoise_total)", 1e-9)] + [(f"v({name})", value) for name, value in terms]
    lines = [
        "Title: test",
        "Date: none",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(vectors)}",
        "No. Points: 1",
        "Variables:",
    ]
    for index, (name, _) in enumerate(vectors):
        kind = "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    lines.append(f" 0\t{vectors[0][1]!r}")
    for _, value in vectors[1:]:
        lines.append(f"\t{value!r}")
    return "\n".join(lines) + "\n"


def run(tmp_path, terms=TERMS, groups=GROUPS, text=None, capsys=None):
    (tmp_path / "terms.raw").write_text(text if text is not None else raw(terms))
    (tmp_path / "groups.txt").write_text(groups)
    return noisesplit.main([str(tmp_path / "terms.raw"), str(tmp_path / "groups.txt"),
                            "--transimpedance-kohm", "1"])


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_known_groups(tmp_path, capsys):
    assert run(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["noise_ctle_tails_na"] == pytest.approx(3, abs=0.005)
    assert values["noise_tia_na"] == pytest.approx(4, abs=0.005)
    assert values["noise_slicers_na"] == 0
    assert values["noise_ctle_na"] == pytest.approx(3, abs=0.005)
    assert values["noise_split_na"] == pytest.approx(5, abs=0.005)
    assert values["share_ctle_tails_pct"] == pytest.approx(100)


def test_device_in_no_group_fails(tmp_path, capsys):
    groups = GROUPS.replace(" xafe.xctle.xmtailn", "")
    assert run(tmp_path, groups=groups) == 1
    assert "xafe.xctle.xmtailn.nsg13_lv_nmos" in capsys.readouterr().err


def test_name_without_term_fails(tmp_path, capsys):
    assert run(tmp_path, groups=GROUPS + "bias xbias\n") == 1
    assert "xbias" in capsys.readouterr().err


def test_device_in_two_groups_fails(tmp_path, capsys):
    assert run(tmp_path, groups=GROUPS + "ctle xafe.xctle.xmtailp\n") == 1
    assert "falls in" in capsys.readouterr().err


def test_terms_short_of_total_fail(tmp_path, capsys):
    terms = [(name, 6e-6 if name == "onoise_total" else value) for name, value in TERMS]
    assert run(tmp_path, terms=terms) == 1
    assert "add to" in capsys.readouterr().err


def test_nan_term_fails(tmp_path, capsys):
    terms = TERMS + [("onoise_total_n.xafe.xtia.xmcgmain.nsg13_lv_nmos", float("nan"))]
    assert run(tmp_path, terms=terms) == 1
    assert "nan" in capsys.readouterr().err


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("Values:", "Value:"),
    lambda text: text.replace("No. Points: 1", "No. Points: 1750"),
    lambda text: text.replace("\t1e-06\n", "\tone\n"),
    lambda text: text.replace("Integrated Noise", "Noise Spectral Density Curves"),
    lambda text: "",
])
def test_garbled_raw_fails(tmp_path, capsys, garble):
    assert run(tmp_path, text=garble(raw(TERMS))) == 1
    assert capsys.readouterr().err.startswith("noisesplit:")


def test_missing_raw_fails(tmp_path, capsys):
    (tmp_path / "groups.txt").write_text(GROUPS)
    assert noisesplit.main([str(tmp_path / "absent.raw"), str(tmp_path / "groups.txt"),
                            "--transimpedance-kohm", "1"]) == 1
    assert "absent.raw" in capsys.readouterr().err


def test_missing_total_fails(tmp_path, capsys):
    assert run(tmp_path, terms=TERMS[1:]) == 1
    assert "onoise_total" in capsys.readouterr().err
