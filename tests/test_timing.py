# ==============================================================================
# test_timing.py  retiming margins at the clk_div flip-flops
# ==============================================================================

import numpy as np
import pytest

from rufrx.timing import FLIP_FLOP_HOLD, FLIP_FLOP_SETUP, retiming_margins

STEP = 1e-12
TIME = np.arange(0, 20e-9, STEP)


def square(rises, falls, vdd=1.2):
    """Logic waveform with 10 ps edges at the given 50% times."""
    wave = np.zeros_like(TIME)
    for edge in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        ramp = np.clip((TIME - edge[0]) / 10e-12 + 0.5, 0, 1)
        after = TIME >= edge[0] - 5e-12
        wave[after] = vdd * (ramp[after] if edge[1] else 1 - ramp[after])
    return wave


CLOCK_RISES = [4.5e-9, 7.7e-9, 10.9e-9]
CLOCK = square(CLOCK_RISES, [6.1e-9, 9.3e-9, 12.5e-9])


def test_known_windows():
    data = [square([3.6e-9], [5.6e-9]), square([6.8e-9, 11.6e-9], [8.8e-9])]
    margins = retiming_margins(TIME, CLOCK, data, 1.2, 4e-9, 12e-9)
    assert margins.setup == pytest.approx(0.9e-9 - FLIP_FLOP_SETUP, abs=2e-12)
    assert margins.hold == pytest.approx(0.7e-9 - FLIP_FLOP_HOLD, abs=2e-12)
    assert margins.edges == 3


@pytest.mark.parametrize("late_edge", [0, 2])
def test_worst_edge_wins_early_or_late(late_edge):
    changes = [edge - 1.0e-9 for edge in CLOCK_RISES]
    changes[late_edge] = CLOCK_RISES[late_edge] - 0.3e-9
    rises, falls = changes[0::2], changes[1::2]
    margins = retiming_margins(TIME, CLOCK, [square(rises, falls)], 1.2, 4e-9, 12e-9)
    assert margins.setup == pytest.approx(0.3e-9 - FLIP_FLOP_SETUP, abs=2e-12)


def test_falling_clock_edges_are_not_judged():
    # a data change 0.1 ns after each falling clock edge only
    data = square([6.2e-9, 12.6e-9], [9.4e-9])
    margins = retiming_margins(TIME, CLOCK, [data], 1.2, 4e-9, 12e-9)
    assert margins.hold == pytest.approx(1.7e-9 - FLIP_FLOP_HOLD, abs=2e-12)


def test_no_data_lines_fails():
    with pytest.raises(ValueError):
        retiming_margins(TIME, CLOCK, [], 1.2, 4e-9, 12e-9)


def test_too_few_clock_edges_fails():
    with pytest.raises(ValueError):
        retiming_margins(TIME, CLOCK, [square([5e-9], [])], 1.2, 4e-9, 5e-9)
