# ==============================================================================
# test_flowreport.py  router count and slacks from the logic's flow
# ==============================================================================

import pytest

from rufrx.flowreport import main, route_violations, worst_slacks

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {middle}.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

UNITS = """\
 time 1ns
 capacitance 1pF
"""


def sta_report(*lines, units=UNITS):
    return units + "\n".join(lines) + "\n"


def test_last_router_count_is_kept():
    assert route_violations(ROUTE_LOG.format(middle=5, last=0)) == 0
    assert route_violations(ROUTE_LOG.format(middle=0, last=5)) == 5


def test_unfinished_or_garbled_route_fails():
    with pytest.raises(ValueError):
        route_violations(ROUTE_LOG.format(middle=5, last=0).replace("Complete detail routing", ""))
    with pytest.raises(ValueError):
        route_violations(ROUTE_LOG.format(middle=5, last="x1"))
    with pytest.raises(ValueError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_known_slacks():
    slacks = worst_slacks(sta_report("worst slack max 0.4512", "worst slack min 0.0731"))
    assert slacks == {"setup": pytest.approx(0.4512), "hold": pytest.approx(0.0731)}


def test_setup_and_hold_are_not_swapped():
    slacks = worst_slacks(sta_report("worst slack min 0.2", "worst slack max 1.6"))
    assert slacks["setup"] == pytest.approx(1.6)
    assert slacks["hold"] == pytest.approx(0.2)


@pytest.mark.parametrize("order", [(0.35, -0.12), (-0.12, 0.35)])
def test_worst_of_unequal_slacks_in_both_orders(order):
    lines = [f"worst slack max {value}" for value in order] + \
            [f"worst slack min {value + 1}" for value in order]
    slacks = worst_slacks(sta_report(*lines))
    assert slacks["setup"] == pytest.approx(-0.12)
    assert slacks["hold"] == pytest.approx(0.88)


@pytest.mark.parametrize("text", [
    sta_report("worst slack max 0.45"),
    sta_report("worst slack max 0.45", "worst slack min nan"),
    sta_report("worst slack max 0.45", "worst slack min 0.1x"),
    sta_report("worst slack max 1e+30", "worst slack min 0.1"),
    sta_report("worst slack max 0.45", "worst slack min 0.1", units=" time 1ps\n"),
    sta_report("worst slack max 0.45", "worst slack min 0.1", units=""),
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        worst_slacks(text)


def test_command_prints_five_figures(tmp_path, capsys):
    (tmp_path / "route.log").write_text(ROUTE_LOG.format(middle=3, last=0))
    (tmp_path / "slow.log").write_text(sta_report("worst slack max 0.25", "worst slack min 0.05"))
    (tmp_path / "fast.log").write_text(sta_report("worst slack max 1.5", "worst slack min 0.15"))
    assert main(["--route", str(tmp_path / "route.log"),
                 "--slow", str(tmp_path / "slow.log"), "--fast", str(tmp_path / "fast.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0",
                     "setup_slack_slow_ns = 0.25", "hold_slack_slow_ns = 0.05",
                     "setup_slack_fast_ns = 1.5", "hold_slack_fast_ns = 0.15"]


def test_command_fails_on_a_missing_report(tmp_path):
    (tmp_path / "route.log").write_text(ROUTE_LOG.format(middle=3, last=0))
    (tmp_path / "slow.log").write_text(sta_report("worst slack max 0.25", "worst slack min 0.05"))
    assert main(["--route", str(tmp_path / "route.log"),
                 "--slow", str(tmp_path / "slow.log"), "--fast", str(tmp_path / "none.log")]) == 1
