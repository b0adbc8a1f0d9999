# ==============================================================================
# test_eye.py  inner eye height and width
# ==============================================================================

import numpy as np
import pytest

from conftest import UI, nrz
from rufrx.eye import edge, inner_eye
from rufrx.prbs import prbs

BITS = prbs(7, 1, 140)


def test_clean_eye_height_and_width():
    time, signal = nrz(BITS, 0.1, -0.1)
    eye = inner_eye(time, signal, BITS, UI, 10, 120, span_ui=2)
    assert eye.height == pytest.approx(0.2, abs=1e-6)
    assert eye.width_ui == pytest.approx(1.0, abs=2 / 64)
    assert eye.centre_delay == pytest.approx(0.5 * UI, abs=UI / 32)


def test_late_rising_edges_close_the_left_of_the_eye():
    # A late 1 stays at the low level until its 20 ps edge starts at 90 ps, and
    # a 1 before a 0 leaves the high level at 410 ps: open from 0.225 to 1.025 UI.
    time, signal = nrz(BITS, 0.1, -0.1, rise_late=100e-12)
    eye = inner_eye(time, signal, BITS, UI, 10, 120, span_ui=2)
    assert eye.width_ui == pytest.approx(0.8, abs=2 / 64)
    assert eye.centre_delay == pytest.approx(0.625 * UI, abs=UI / 32)
    assert eye.height == pytest.approx(0.2, abs=1e-6)


def test_latency_moves_the_centre_not_the_height():
    time, signal = nrz(BITS, 0.3, 0.1, delay=2.3 * UI)
    eye = inner_eye(time, signal, BITS, UI, 10, 120, span_ui=4)
    assert eye.height == pytest.approx(0.2, abs=1e-6)
    assert eye.centre_delay == pytest.approx(2.8 * UI, abs=UI / 32)


def test_inverted_signal_is_a_closed_eye():
    time, signal = nrz(BITS, 0.1, -0.1)
    eye = inner_eye(time, -signal, BITS, UI, 10, 120, span_ui=2)
    assert eye.height < -0.1
    assert eye.width_ui == 0.0


@pytest.mark.parametrize("weak_one, weak_zero", [(20, 90), (90, 20)])
def test_weakest_one_and_strongest_zero_set_the_height(weak_one, weak_zero):
    ones = [n for n in range(10, 120) if BITS[n]]
    zeros = [n for n in range(10, 120) if not BITS[n]]
    one = min(ones, key=lambda n: abs(n - weak_one))
    zero = min(zeros, key=lambda n: abs(n - weak_zero))
    time, signal = nrz(BITS, 0.1, -0.1)
    whole = lambda n: (time >= n * UI) & (time < (n + 1) * UI)
    signal = signal.copy()
    signal[whole(one)] = 0.04
    signal[whole(zero)] = -0.07
    eye = inner_eye(time, signal, BITS, UI, 10, 120, span_ui=2)
    assert eye.height == pytest.approx(0.04 + 0.07, abs=1e-6)


def test_bits_of_one_value_fail():
    time, signal = nrz(BITS, 0.1, -0.1)
    with pytest.raises(ValueError):
        inner_eye(time, signal, [1] * len(BITS), UI, 10, 120)


def test_waveform_too_short_fails():
    time, signal = nrz(BITS[:60], 0.1, -0.1)
    with pytest.raises(ValueError):
        inner_eye(time, signal, BITS, UI, 10, 120)


def test_range_outside_the_bits_fails():
    time, signal = nrz(BITS, 0.1, -0.1)
    with pytest.raises(ValueError):
        inner_eye(time, signal, BITS, UI, 100, 200)


@pytest.mark.parametrize("heights, low, high, width", [
    ([-1.0, 1.0, 3.0, 3.0, 1.0, -3.0], 1, 4, 3.75),
    ([-3.0, 1.0, 3.0, 3.0, 1.0, -1.0], 1, 4, 3.75),
    ([2.0, 2.0, 2.0, -2.0], 0, 2, 3.0),
])
def test_edges_are_interpolated_between_open_and_shut_steps(heights, low, high, width):
    assert edge(np.array(heights), high, +1) - edge(np.array(heights), low, -1) == pytest.approx(width)


def test_width_is_not_rounded_to_whole_steps():
    # Ones sit 0.5 below a sine and zeros on it, so the height is 2 sin - 0.5,
    # which opens from 0.0804 to 0.9196 UI; whole steps would give 53 of 64.
    bits = [1, 0] * 70
    time = np.arange(0, (len(bits) + 4) * UI, 0.1e-12)
    slot = np.minimum((time // UI).astype(int), len(bits) - 1)
    ones = np.asarray(bits)[slot] == 1
    signal = np.sin(np.pi * time / UI) - np.where(ones, 0.5, 0.0)
    eye = inner_eye(time, signal, bits, UI, 10, 120, span_ui=1)
    assert eye.width_ui == pytest.approx(1 - 2 * np.arcsin(0.25) / np.pi, abs=2e-3)
    assert eye.height == pytest.approx(1.5, abs=1e-3)
