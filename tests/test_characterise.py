# ==============================================================================
# test_characterise.py  model parameters from known signals
# ==============================================================================

import math

import numpy as np
import pytest

from rufrx import characterise
from rufrx.characterise import CharacterisationError


# ------------------------------------------------------------------------------
# limiter fit
# ------------------------------------------------------------------------------

def pattern_wave(step=1e-12):
    points, stop = characterise.limiter_pattern()
    time = np.arange(0, stop, step)
    values = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return time, values


def test_limiter_fit_recovers_known_curve():
    time, x = pattern_wave()
    y = characterise.limiter(x, 1e-12, 10.0, 0.3, 2.5e9, 40e-12, offset=1e-3)
    fit = characterise.fit_limiter(time, x, y, offset=1e-3, skip=2e-9)
    assert fit["gain"] == pytest.approx(10.0, rel=0.02)
    assert fit["swing_v"] == pytest.approx(0.3, rel=0.02)
    assert fit["pole_hz"] == pytest.approx(2.5e9, rel=0.03)
    assert fit["delay_s"] == pytest.approx(40e-12, abs=2e-12)
    assert fit["fit_rms_v"] < 1e-3


def test_limiter_fit_tells_pole_from_delay():
    time, x = pattern_wave()
    y = characterise.limiter(x, 1e-12, 16.0, 0.5, 5e9, 80e-12)
    fit = characterise.fit_limiter(time, x, y, skip=2e-9)
    assert fit["pole_hz"] == pytest.approx(5e9, rel=0.03)
    assert fit["delay_s"] == pytest.approx(80e-12, abs=2e-12)


def test_limiter_fit_rejects_garbled_input():
    time, x = pattern_wave()
    y = characterise.limiter(x, 1e-12, 10.0, 0.3, 2.5e9, 40e-12)
    y[5000] = math.nan
    with pytest.raises(CharacterisationError):
        characterise.fit_limiter(time, x, y)
    with pytest.raises(CharacterisationError):
        characterise.fit_limiter(time, x[:-10], y[:-10] * 0 + 1)
    with pytest.raises(CharacterisationError):
        characterise.fit_limiter(time, x, np.zeros_like(x))


def test_limiter_fit_stop_ends_the_64_mvppd_group():
    stop = characterise.limiter_fit_stop()
    assert stop == pytest.approx(64 * characterise.UI)
    groups = (round(stop / characterise.UI) - characterise.LIMITER_LEAD_BITS) // characterise.LIMITER_GROUP_BITS
    assert characterise.LIMITER_LEVELS_MV[groups - 1] == 64
    assert characterise.LIMITER_LEVELS_MV[groups] > characterise.LIMITER_FIT_MAX_MV


def test_limiter_fit_ignores_the_output_after_its_window():
    time, x = pattern_wave()
    stop = characterise.limiter_fit_stop()
    y = characterise.limiter(x, 1e-12, 10.0, 0.3, 2.5e9, 40e-12)
    harder = characterise.limiter(x, 1e-12, 20.0, 0.15, 1.2e9, 90e-12)
    y = np.where(time < stop, y, harder)

    # trial steps of the fit may take the swing to zero, which it rejects
    with np.errstate(divide="ignore", invalid="ignore"):
        fit = characterise.fit_limiter(time, x, y, skip=2e-9, stop=stop)
        whole = characterise.fit_limiter(time, x, y, skip=2e-9)
    assert fit["gain"] == pytest.approx(10.0, rel=0.02)
    assert fit["swing_v"] == pytest.approx(0.3, rel=0.02)
    assert fit["pole_hz"] == pytest.approx(2.5e9, rel=0.03)
    assert fit["delay_s"] == pytest.approx(40e-12, abs=2e-12)
    assert abs(whole["swing_v"] - 0.3) > 0.03


def test_limiter_fit_rejects_a_window_outside_the_record():
    time, x = pattern_wave()
    y = characterise.limiter(x, 1e-12, 10.0, 0.3, 2.5e9, 40e-12)
    for stop in (time[-1] + 1e-9, 2e-9, 1e-9):
        with pytest.raises(CharacterisationError):
            characterise.fit_limiter(time, x, y, skip=2e-9, stop=stop)


# ------------------------------------------------------------------------------
# AC tables and figures
# ------------------------------------------------------------------------------

def write_response(path, response, frequencies=None):
    frequencies = characterise.frequencies() if frequencies is None else frequencies
    lines = [" frequency      response       response"]
    for f, value in zip(frequencies, response):
        lines.append(f" {f:.7e} {value.real:.7e} {value.imag:.7e}")
    path.write_text("\n".join(lines) + "\n")


def one_pole(resistance, corner):
    return resistance / (1 + 1j * characterise.frequencies() / corner)


def test_response_reader_round_trip(tmp_path):
    response = one_pole(2500.0, 1e9)
    path = tmp_path / "response.txt"
    write_response(path, response)
    assert np.allclose(characterise.read_response(path), response, rtol=1e-6)


def test_response_reader_rejects_garbled_table(tmp_path):
    path = tmp_path / "response.txt"
    write_response(path, one_pole(2500.0, 1e9))
    lines = path.read_text().splitlines()
    lines[40] = " 3.9e8 2.1e3 x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError):
        characterise.read_response(path)


def test_response_reader_rejects_wrong_grid_and_missing_file(tmp_path):
    path = tmp_path / "response.txt"
    write_response(path, one_pole(2500.0, 1e9), 2 * characterise.frequencies())
    with pytest.raises(CharacterisationError):
        characterise.read_response(path)
    write_response(path, one_pole(2500.0, 1e9)[:-1])
    with pytest.raises(CharacterisationError):
        characterise.read_response(path)
    with pytest.raises(CharacterisationError):
        characterise.read_response(tmp_path / "absent.txt")


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "la.log"
    log.write_text("la_gain = 11.5\nstage1_gain = 2.0\n")
    values = characterise.read_figures(log)
    assert characterise.figure(values, "la_gain", log) == 11.5
    with pytest.raises(CharacterisationError):
        characterise.figure(values, "la_output", log)
    with pytest.raises(CharacterisationError):
        characterise.read_figures(tmp_path / "absent.log")


# ------------------------------------------------------------------------------
# pulse response
# ------------------------------------------------------------------------------

def test_pulse_peak_of_one_pole():
    ui = characterise.UI
    corner = 1e9
    expected = 2500.0 * 20e-6 * (1 - math.exp(-2 * math.pi * corner * ui))
    assert characterise.pulse_peak(one_pole(2500.0, corner), 20e-6) == pytest.approx(expected, rel=0.01)
    assert characterise.pulse_peak(-one_pole(2500.0, corner), 20e-6) == pytest.approx(-expected, rel=0.01)
    change, tail = characterise.window_check(one_pole(2500.0, corner), 20e-6)
    assert change < 0.01 and tail < 0.01


def test_window_check_sees_a_tail_longer_than_the_window():
    change, tail = characterise.window_check(one_pole(2500.0, 5e6), 20e-6)
    assert max(change, tail) > characterise.WINDOW_LIMIT


# ------------------------------------------------------------------------------
# trim weights
# ------------------------------------------------------------------------------

def trim_values(weights, gain=2.0, start=1e-4):
    values = {"stage1_gain": gain, "stage1_code256": start}
    for bit, weight in enumerate(weights):
        code = 256 ^ (1 << bit)
        sign = 1 if code & (1 << bit) else -1
        values[f"stage1_code{code}"] = start + sign * weight * gain
    return values


def test_trim_weights_are_positive_and_referred_to_the_input():
    weights = [0.25e-3 * (1 << bit) * (1.02 if bit < 5 else 1.0) for bit in range(9)]
    found = characterise.trim_weights(trim_values(weights), "la.log")
    assert np.allclose(found, weights, rtol=1e-9)
    flipped = characterise.trim_weights(trim_values([-w for w in weights]), "la.log")
    assert all(w < 0 for w in flipped)


def test_trim_weights_need_every_bit():
    values = trim_values([0.25e-3] * 9)
    del values["stage1_code0"]
    with pytest.raises(CharacterisationError):
        characterise.trim_weights(values, "la.log")


# ------------------------------------------------------------------------------
# slicer
# ------------------------------------------------------------------------------

def decisions(offset, hysteresis, gain=1.5, fails=()):
    _, levels, _ = characterise.slicer_pattern(1e-9)
    result = []
    previous = -1
    for level in levels:
        effective = level + offset + hysteresis * previous
        decision = 1 if effective > 0 else -1
        result.append({"level": level, "decision": decision,
                       "resolved": abs(level) not in fails,
                       "latch_v": gain * effective, "delay_s": 60e-12})
        previous = decision
    return result


def test_slicer_offset_and_hysteresis_known_answer():
    offset, hysteresis, gain = characterise.slicer_offset(decisions(30e-6, -0.4e-3))
    assert offset == pytest.approx(30e-6, abs=1e-9)
    assert hysteresis == pytest.approx(-0.4e-3, abs=1e-9)
    assert gain == pytest.approx(1.5)
    offset, _, _ = characterise.slicer_offset(decisions(-30e-6, 0.1e-3))
    assert offset == pytest.approx(-30e-6, abs=1e-9)


def test_slicer_offset_rejects_swapped_latch():
    swapped = decisions(0.0, 0.0)
    for d in swapped:
        d["latch_v"] = -d["latch_v"]
    with pytest.raises(CharacterisationError):
        characterise.slicer_offset(swapped)


def test_sensitivity_takes_the_worst_slicer_in_either_order():
    good = decisions(0.0, 0.0)
    weak = decisions(0.0, 0.0, fails=(0.5e-3, 0.1e-3))
    assert characterise.sensitivity([good, weak]) == pytest.approx(1e-3)
    assert characterise.sensitivity([weak, good]) == pytest.approx(1e-3)
    assert characterise.sensitivity([good, good]) == pytest.approx(0.1e-3)


def test_sensitivity_counts_wrong_decisions():
    wrong = decisions(0.0, -1.2e-3)
    assert characterise.sensitivity([wrong]) == pytest.approx(1.5e-3)
    with pytest.raises(CharacterisationError):
        characterise.sensitivity([decisions(0.0, 0.0, fails=(3e-3,))])


# ------------------------------------------------------------------------------
# deck inputs
# ------------------------------------------------------------------------------

def test_slicer_levels_hold_from_reset_to_the_sampling_edge():
    first = 0.6e-9
    points, levels, stop = characterise.slicer_pattern(first)
    times, values = [p[0] for p in points], [p[1] for p in points]
    period = characterise.SLICER_PERIOD_S
    for n, level in enumerate(levels):
        rise = first + n * period
        window = np.linspace(rise - 0.55 * period / 2, rise + period / 2, 50)
        assert np.allclose(np.interp(window, times, values), level)
    assert stop > first + (len(levels) - 1) * period + period / 2


def test_limiter_pattern_steps_up_in_amplitude():
    points, stop = characterise.limiter_pattern()
    assert stop == pytest.approx((characterise.LIMITER_LEAD_BITS + 84) * characterise.UI)
    peaks = []
    group = characterise.LIMITER_GROUP_BITS * characterise.UI
    for index in range(len(characterise.LIMITER_LEVELS_MV)):
        start = (characterise.LIMITER_LEAD_BITS) * characterise.UI + index * group
        inside = [abs(v) for t, v in points if start < t < start + group]
        peaks.append(2 * max(inside) * 1e3)
    assert peaks == pytest.approx(list(characterise.LIMITER_LEVELS_MV))
