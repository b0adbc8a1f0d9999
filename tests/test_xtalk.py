# ==============================================================================
# test_xtalk.py  crosstalk closure from synthetic CTLE outputs
# ==============================================================================

import numpy as np
import pytest

from conftest import UI, nrz
from rufrx import stimulus, xtalk
from rufrx.prbs import prbs

BITS = 169
VICTIM = stimulus.lane_bits("victim", BITS)
NOISE = prbs(9, 0x0A5, BITS)
STEP = 5e-12


def outputs(swing, disturbance=0.0, delay=1.3 * UI, settle_dip=0.0):
    """CTLE outputs of a victim eye of swing, plus a bit-aligned square
    disturbance of +-disturbance from an unrelated pattern."""
    time, signal = nrz(VICTIM, swing / 2, -swing / 2, delay=delay, step=STEP)
    _, noise = nrz(NOISE, disturbance, -disturbance, delay=delay, step=STEP)
    signal = signal + noise
    if settle_dip:
        inside = (time >= delay + 20 * UI) & (time < delay + 21 * UI)
        signal[inside] -= settle_dip
    return {
        "time": time,
        "v(xafe.ctle_outp)": 0.9 + signal / 2,
        "v(xafe.ctle_outn)": 0.9 - signal / 2,
        "v(xaggressor_a.in)": 0.38 + 0.5 * noise,
        "v(xaggressor_b.in)": 0.38 - 0.2 * noise,
    }


def write(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")
    return str(path)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_held_eye_height_is_the_swing():
    assert xtalk.eye_height(outputs(0.2), BITS) == pytest.approx(0.2, abs=1e-6)


def test_disturbance_closes_the_eye_from_both_sides():
    # +-25 mV on a 200 mV eye leaves 150 mV, a closure of exactly 25 %
    running = xtalk.eye_height(outputs(0.2, 0.025), BITS)
    held = xtalk.eye_height(outputs(0.2), BITS)
    assert running == pytest.approx(0.15, abs=1e-6)
    assert xtalk.closure(running, held) == pytest.approx(25.0, abs=1e-3)


def test_closure_has_the_running_eye_on_top():
    assert xtalk.closure(0.15, 0.2) == pytest.approx(25.0)
    assert xtalk.closure(0.2, 0.15) == pytest.approx(-33.333, abs=1e-3)


def test_settling_bits_are_not_compared():
    # a 150 mV dip in bit 20 lies inside the 36 settling bits
    height = xtalk.eye_height(outputs(0.2, settle_dip=0.15), BITS)
    assert height == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("closures, expected", [
    ({"4": 12.0, "7": 21.0}, ("7", 21.0)),
    ({"4": 21.0, "7": 12.0}, ("4", 21.0)),
    ({"4": -3.0, "7": -8.0}, ("4", -3.0)),
])
def test_worst_is_the_larger_closure_in_either_order(closures, expected):
    assert xtalk.worst(closures) == expected


def test_held_sources_keep_the_victim_and_hold_the_mean():
    text = xtalk.held_sources(BITS)
    assert stimulus.source_lines("victim", "photo_victim", BITS) in text
    # PRBS9 and PRBS15, 22 to 222 uA, hold one more 1 than 0 in a period
    assert "vaggressor_a photo_aggressor_a 0 dc 1.221957e-01" in text
    assert "vaggressor_b photo_aggressor_b 0 dc 1.220031e-01" in text
    assert "pwl" not in text.split("vaggressor_a")[1]


# ------------------------------------------------------------------------------
# reading between time points
# ------------------------------------------------------------------------------

def uneven_times(stop, shortest, longest, seed=7):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def nyquist_nrz(bits, swing, time, delay=1.5 * UI):
    """Bits as raised-cosine pulses of full roll-off centred on delay + n UI,
    where the signal is exactly +-swing / 2 and the eye is widest."""
    signal = np.zeros_like(time)
    for index, bit in enumerate(bits):
        x = (time - delay) / UI - index
        near = np.abs(x) < 12
        y = x[near]
        edge = np.isclose(np.abs(y), 0.5)
        pulse = np.sinc(y) * np.cos(np.pi * y) / np.where(edge, 1.0, 1 - 4 * y ** 2)
        signal[near] += (swing / 2 if bit else -swing / 2) * np.where(edge, 0.5, pulse)
    return signal


def ctle_table(time, signal):
    return {"time": time, "v(xafe.ctle_outp)": 0.9 + signal / 2, "v(xafe.ctle_outn)": 0.9 - signal / 2}


def test_resample_is_exact_on_a_cubic():
    time = uneven_times(5e-9, 3e-12, 25e-12)
    def cubic(t):
        x = t / 1e-9
        return 0.1 - 0.3 * x + 0.05 * x ** 2 + 0.02 * x ** 3
    points, values = xtalk.resample(time, cubic(time), UI / 64)
    assert points[0] == 0.0
    assert np.diff(points) == pytest.approx(UI / 64)
    assert points[-1] <= time[-1] < points[-1] + UI / 64
    assert np.max(np.abs(values - cubic(points))) < 1e-12


def test_resample_ignores_a_point_just_past_another():
    # seven-digit outputs and a second point 10 fs after every tenth one
    time = np.arange(0, 20e-9, 20e-12)
    time = np.sort(np.concatenate([time, time[10::10] + 1e-14]))
    def wave(t):
        return 0.02 * np.sin(2 * np.pi * 1.25e9 * t) + 0.01 * np.sin(2 * np.pi * 0.4e9 * t + 1)
    rounded = [np.array([float(f"{value:.6e}") for value in 0.9 + sign * wave(time) / 2]) for sign in (1, -1)]
    points, values = xtalk.resample(time, rounded[0] - rounded[1], UI / 64)
    assert np.max(np.abs(values - wave(points))) < 2e-6


def test_coarse_steps_read_the_whole_eye():
    # straight lines between these points would read 0.5 mV less
    time = uneven_times((BITS + 2) * UI, 8e-12, 20e-12)
    signal = nyquist_nrz(VICTIM, 0.2, time)
    assert xtalk.eye_height(ctle_table(time, signal), BITS) == pytest.approx(0.2, abs=5e-6)


@pytest.mark.parametrize("time, signal", [
    (np.array([0.0, 1e-12, 2e-12]), np.zeros(3)),
    (np.array([0.0, 1e-14, 2e-14, 3e-14, 4e-14]), np.zeros(5)),
    (np.array([0.0, 20e-12, 10e-12, 30e-12, 40e-12]), np.zeros(5)),
    (np.arange(5) * 20e-12, np.zeros(4)),
])
def test_resample_refuses_too_few_or_disordered_points(time, signal):
    with pytest.raises(xtalk.WaveError):
        xtalk.resample(time, signal, UI / 64)


# ------------------------------------------------------------------------------
# whole command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, worst_code", [
    ((0.025, 0.010), (0.2, 0.2), "4"),
    ((0.010, 0.025), (0.2, 0.2), "7"),
])
def test_command_prints_each_code_and_the_worse(tmp_path, capsys, first, second, worst_code):
    arguments = ["closure", "--bits", str(BITS), "--cpu", "321.5"]
    for code, disturbance in zip(("4", "7"), first):
        running = write(tmp_path / f"running{code}.txt", outputs(0.2, disturbance))
        held = write(tmp_path / f"held{code}.txt", outputs(0.2))
        arguments += ["--code", code, running, held]
    assert xtalk.main(arguments) == 0
    values = figures(capsys.readouterr().out)
    expected = {"4": 100 * 2 * first[0] / 0.2, "7": 100 * 2 * first[1] / 0.2}
    assert values["closure_code4_pct"] == pytest.approx(expected["4"], abs=0.01)
    assert values["closure_code7_pct"] == pytest.approx(expected["7"], abs=0.01)
    assert values["closure_pct"] == pytest.approx(expected[worst_code], abs=0.01)
    assert values["closure_code"] == int(worst_code)
    assert values["height_held_code4_mv"] == pytest.approx(200.0, abs=0.01)
    assert values["aggressor_a_excursion_mv"] == pytest.approx(1e3 * max(first), abs=0.01)
    assert values["aggressor_b_excursion_mv"] == pytest.approx(0.4e3 * max(first), abs=0.01)
    assert values["bits_compared"] == BITS - 36 - 6
    assert values["cpu_s"] == pytest.approx(321.5)


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def run(tmp_path, running_table, held_text=None):
    running = write(tmp_path / "running.txt", running_table)
    held = tmp_path / "held.txt"
    if held_text is None:
        write(held, outputs(0.2))
    elif held_text != "absent":
        held.write_text(held_text)
    return xtalk.main(["closure", "--bits", str(BITS), "--code", "4", running, str(held)])


def test_missing_table_fails(tmp_path):
    assert run(tmp_path, outputs(0.2), "absent") == 1


@pytest.mark.parametrize("text", [
    "",
    "time v(xafe.ctle_outp) v(xafe.ctle_outn)\n0 0.9 0.9\n1e-12 0.9\n",
    "time v(xafe.ctle_outp) v(xafe.ctle_outn)\n0 0.9 0.9\n1e-12 0.9 nan\n",
    "time v(xafe.ctle_outp) v(xafe.ctle_outn)\n0 0.9 0.9\n1e-12 0.9 0.9x\n",
])
def test_garbled_table_fails(tmp_path, text):
    assert run(tmp_path, outputs(0.2), text) == 1


def test_missing_column_fails(tmp_path):
    table = outputs(0.2, 0.01)
    del table["v(xafe.ctle_outn)"]
    assert run(tmp_path, table) == 1


def test_short_run_fails(tmp_path):
    table = outputs(0.2, 0.01)
    keep = table["time"] < 100 * UI
    assert run(tmp_path, {name: wave[keep] for name, wave in table.items()}) == 1


def test_closed_held_eye_fails():
    with pytest.raises(xtalk.WaveError):
        xtalk.closure(0.1, -0.02)


def test_too_few_bits_fail():
    with pytest.raises(ValueError):
        xtalk.compared_bits(42)
