# ==============================================================================
# test_stimulus.py  photocurrent sources
# ==============================================================================

import numpy as np
import pytest

from rufrx import stimulus


def test_prbs7_mean_is_the_operating_point():
    assert stimulus.mean_level(7, 2.2, 22.2) == pytest.approx((64 * 22.2 + 63 * 2.2) / 127)


def test_edges_are_50ps_from_20_to_80_percent():
    points = stimulus.nrz_points([0, 1, 1, 0], 0.0, 1.0, start=0.0, delay=1e-9)
    time, value = np.array(points).T
    grid = np.linspace(0, 3e-9, 300001)
    wave = np.interp(grid, time, value)
    rising = grid[(wave >= 0.2) & (grid < 1.8e-9)]
    above = grid[(wave >= 0.8) & (grid < 1.8e-9)]
    assert above[0] - rising[0] == pytest.approx(50e-12, abs=0.1e-12)
    # the rising edge is centred on bit 1's start, the falling one on bit 3's
    assert np.interp(1.4e-9, time, value) == pytest.approx(0.5)
    assert np.interp(2.2e-9, time, value) == pytest.approx(0.5)


def test_waveform_starts_at_the_mean_and_reaches_both_levels():
    text = stimulus.source_lines("victim", "photo", 20)
    assert text.startswith("bvictim photo 0 v = pwl(time,")
    values = [value for _, value in stimulus.pwl_corners(text)]
    assert values[0] == pytest.approx(stimulus.mean_level(7, 0.0022, 0.0222))
    assert min(values) == pytest.approx(0.0022)
    assert max(values) == pytest.approx(0.0222)


def test_aggressors_are_ten_times_the_victim_and_offset():
    victim, a, b = (stimulus.LANES[name] for name in ("victim", "aggressor_a", "aggressor_b"))
    for lane in (a, b):
        assert lane["high"] == pytest.approx(10 * victim["high"])
        assert lane["low"] == pytest.approx(10 * victim["low"])
    assert (a["offset_ui"], b["offset_ui"]) == (0.37, 0.71)
    assert len({victim["seed"], a["seed"], b["seed"]}) == 3


def test_edge_longer_than_a_bit_fails():
    with pytest.raises(ValueError):
        stimulus.nrz_points([0, 1], 0, 1, 0, ramp=500e-12)


def test_corners_read_back_in_order_and_the_last_level_holds():
    points = [(0.0, 1.5), (1e-10, 2.5), (3e-10, -0.5)]
    corners = stimulus.pwl_corners(stimulus.pwl_source("x", "n", points))
    assert corners[:3] == points
    assert corners[3] == pytest.approx((1.0 + 3e-10, -0.5))
    assert len(corners) == 4


@pytest.mark.parametrize("text", [
    "vx n 0 pwl(0 1 1e-9 2)",
    "bx n 0 v = pwl(time,\n+ 0.0, 1.0,\n+ 1e-9)\n",
    "bx n 0 v = pwl(time,\n+ 0.0, 1.0\n",
    "",
])
def test_garbled_sources_are_refused(text):
    with pytest.raises(ValueError):
        stimulus.pwl_corners(text)
