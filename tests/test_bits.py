# ==============================================================================
# test_bits.py  bit comparison against the PRBS sent
# ==============================================================================

import numpy as np
import pytest

from conftest import UI
from rufrx.bits import compare
from rufrx.prbs import prbs

SENT = np.array(prbs(7, 1, 320))
WINDOW = (1e-9, 20e-9)


def capture(offset, count, latency=5e-9):
    """Received bits equal to sent bits from offset on, captured as 8-bit words."""
    received = SENT[offset:offset + count].copy()
    word_starts = (np.arange(count) // 8) * 8 + offset
    times = word_starts * UI + 8 * UI + latency
    return received, times


def test_clean_run_finds_latency_and_counts_settled_bits():
    received, times = capture(16, 296)
    result = compare(received, times, SENT, UI, 36, WINDOW)
    assert result.errors == 0
    assert result.offset == 16
    assert result.checked == 296 - (36 - 16)


def test_each_wrong_bit_counts_once():
    received, times = capture(16, 296)
    for index in (40, 41, 200):
        received[index] ^= 1
    result = compare(received, times, SENT, UI, 36, WINDOW)
    assert result.errors == 3
    assert result.offset == 16


@pytest.mark.parametrize("positions", [(30, 250), (250, 30)])
def test_errors_early_and_late_both_count(positions):
    received, times = capture(16, 296)
    for index in positions:
        received[index] ^= 1
    assert compare(received, times, SENT, UI, 36, WINDOW).errors == 2


def test_errors_before_settling_are_not_counted():
    received, times = capture(16, 296)
    received[5] ^= 1
    received[30] ^= 1
    assert compare(received, times, SENT, UI, 36, WINDOW).errors == 1


def test_inverted_data_is_all_wrong():
    received, times = capture(16, 296)
    result = compare(1 - received, times, SENT, UI, 36, WINDOW)
    assert result.errors > result.checked // 3


def test_scrambled_word_order_is_caught():
    received, times = capture(16, 296)
    words = received[:288].reshape(-1, 8)
    # bits 4,1,2,3,8,5,6,7: the first demux a cycle late
    scrambled = words.copy()
    scrambled[1:, 0] = words[:-1, 4]
    scrambled[:, 4] = np.roll(words[:, 0], -1)
    received[:288] = scrambled.reshape(-1)
    assert compare(received, times, SENT, UI, 36, WINDOW).errors > 20


@pytest.mark.parametrize("received, times", [
    ([], []),
    ([0, 1, 2], [1e-9, 1e-9, 1e-9]),
    ([0, 1], [1e-9]),
])
def test_bad_input_fails(received, times):
    with pytest.raises(ValueError):
        compare(received, times, SENT, UI, 36, WINDOW)


def test_no_latency_in_window_fails():
    received, times = capture(16, 296)
    with pytest.raises(ValueError):
        compare(received, times + 1e-6, SENT, UI, 36, WINDOW)
