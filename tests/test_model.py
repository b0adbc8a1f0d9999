# ==============================================================================
# test_model.py  bit-by-bit model against known answers
# ==============================================================================

import copy
import json
import math
import sys

import numpy as np
import pytest

from rufrx import model, stimulus, training
from rufrx.eye import inner_eye

UI = model.UI
DT = model.DT
FREQUENCY = np.arange(1, 2561) / (256 * UI)
S = 2j * np.pi * FREQUENCY


def pole(frequency):
    return 1 / (1 + S / (2 * np.pi * frequency))


def sink():
    return (S / (2 * np.pi * 1e5)) * pole(1e5)


def complex_tree(response):
    return {"re": response.real.tolist(), "im": response.imag.tolist()}


def synthetic(victim=None, aggressor=None):
    """Characterisation tree of a two-pole front end and a tanh limiter."""
    if victim is None:
        victim = 3000 * sink() * pole(1.0e9) * pole(3e9) * np.exp(-S * 150e-12)
    if aggressor is None:
        aggressor = 150 * (S / (2 * np.pi * 1e9)) * pole(1e9) * pole(3e9) * np.exp(-S * 150e-12)
    lanes = {"victim": victim, "aggressor_a": aggressor, "aggressor_b": -0.6 * aggressor}
    frontend = {"frequency_hz": FREQUENCY.tolist(),
                "offset_v": {str(code): 0.5e-3 for code in range(8)},
                "noise_rms_v": {"2": 1.0e-3, "4": 1.2e-3},
                "noise_band_hz": [1e6, 1.75e9]}
    for name, response in lanes.items():
        frontend[name] = {str(code): complex_tree(response) for code in range(8)}
    return {"corner": "tt", "vdd": 1.2, "temp": 27, "ui_s": UI, "frontend": frontend,
            "limiter": {"gain": 16.0, "swing_v": 0.25, "pole_hz": 2.5e9, "delay_s": 40e-12,
                        "offset_v": 1e-3, "fit_rms_v": 2e-3},
            "trim": {"bit_weight_v": [0.25e-3 * 2 ** bit for bit in range(9)], "reference_code": 256},
            "slicer": {"offset_v": [1e-3, -1e-3, 0.5e-3, -0.5e-3], "sensitivity_v": 1e-3,
                       "buffer_delay_s": 60e-12},
            "cpu_s": 0}


@pytest.fixture(scope="module")
def tree():
    return synthetic()


# ------------------------------------------------------------------------------
# front end
# ------------------------------------------------------------------------------

def ramp_step(t, tau, ramp=stimulus.RAMP):
    """Single-pole response to a unit step with a linear edge centred on t = 0."""
    t = np.asarray(t, dtype=float)
    start = t + ramp / 2
    during = start / ramp - tau / ramp * (1 - np.exp(-np.clip(start, 0, None) / tau))
    after = 1 - 2 * tau / ramp * math.sinh(ramp / (2 * tau)) * np.exp(-t / tau)
    return np.where(start <= 0, 0.0, np.where(t < ramp / 2, during, after))


def test_single_pole_eye_matches_closed_form():
    # The worst 1 is a lone 1 after a run of zeros, the worst 0 a lone 0 after
    # a run of ones, so the inner eye at delay d is Vpp (2 (s(d) - s(d - UI)) - 1).
    tau = 80e-12
    resistance = 2000
    tree = synthetic(victim=resistance * sink() * pole(1 / (2 * np.pi * tau)),
                     aggressor=np.zeros(len(FREQUENCY)))
    char = model.parse(tree)
    time, x = model.frontend(char, 0, 400)
    bits = model.lane_pattern("victim", 400)
    found = inner_eye(time, x, bits, UI, 36, 390, span_ui=2)

    swing = resistance * 20e-6
    delays = np.arange(2 * model.STEPS) * DT
    useful = (delays >= stimulus.RAMP / 2) & (delays <= UI + stimulus.RAMP / 2)
    expected = swing * (2 * (ramp_step(delays, tau) - ramp_step(delays - UI, tau)) - 1)
    assert found.height == pytest.approx(expected[useful].max(), abs=0.002 * swing)
    assert found.best_delay == pytest.approx(delays[useful][np.argmax(expected[useful])], abs=2 * DT)


def test_superposition_matches_direct_convolution(tree):
    # The lane's own PWL sources convolved with each path's impulse response,
    # with the same baseline taken off, read every 16th point to keep the sum small.
    char = model.parse(tree)
    count = 160
    time, x = model.frontend(char, 3, count, hold=0)
    points = np.arange(4 * model.STEPS, len(time), 16)
    lags = points[:, None] - np.arange(len(time))[None, :]

    direct = np.zeros(len(points))
    for lane in model.LANES:
        source = stimulus.LANES[lane]
        impulse = np.fft.irfft(model.on_record_grid(char.frequency, char.response[lane][3]),
                               n=model.RECORD_UI * model.STEPS) / DT
        impulse -= impulse[-model.TAIL_UI * model.STEPS:].mean()
        start = stimulus.mean_level(source["order"], source["low"], source["high"])
        corners = np.array(stimulus.nrz_points(stimulus.lane_bits(lane, count), source["low"],
                                               source["high"], start, source["offset_ui"] * UI))
        current = (np.interp(time, corners[:, 0], corners[:, 1]) - start) * 1e-3
        matrix = np.where(lags >= 0, impulse[np.clip(lags, 0, None)], 0.0)
        direct += matrix @ current * DT

    swing = x.max() - x.min()
    assert swing > 0.03
    assert np.max(np.abs(x[points] - char.offset[3] - direct)) < 0.001 * swing


def test_aggressor_timing_follows_its_offset():
    char = model.parse(synthetic())
    response = char.response["victim"][0]
    victim = model.pulse_response(char.frequency, response, 1.0, 0.0)
    delayed = model.pulse_response(char.frequency, response, 1.0, 0.37 * UI)
    shift = (np.argmax(delayed) - np.argmax(victim)) * DT
    assert shift == pytest.approx(0.37 * UI, abs=DT)


# ------------------------------------------------------------------------------
# limiter and trim
# ------------------------------------------------------------------------------

def test_pole_kernel_follows_a_ramp_exactly():
    pole_hz = 2e9
    tau = 1 / (2 * np.pi * pole_hz)
    kernel = model.pole_kernel(pole_hz)
    time = np.arange(400) * DT
    output = model.convolve(time, kernel, 0.0)
    assert output == pytest.approx(time - tau * (1 - np.exp(-time / tau)), abs=1e-15)
    assert kernel.sum() == pytest.approx(1.0, abs=1e-9)


def test_trim_is_offset_binary_about_code_256():
    weights = np.array([0.25e-3 * 2 ** bit for bit in range(9)])
    weights[8] *= 1.01
    levels = model.trim_voltage(weights, np.array([0, 255, 256, 257, 511]))
    assert levels == pytest.approx([-weights[8], weights[:8].sum() - weights[8], 0, 0.25e-3,
                                    weights[:8].sum()])


def constant_flips(tree, level, code=0):
    """Flip codes of a CTLE output held at level, through the whole limiter."""
    char = model.parse(tree)
    x = np.full(2000, level)
    instants = np.array([1000, 1200, 1400, 1600]) * DT + char.limiter.delay
    inputs, weights = model.windows(char, code, x, instants)
    levels = model.trim_voltage(char.weights, np.arange(512), char.reference)
    v_star = model.flip_voltages(char, inputs, weights, char.slicer_offset, -1, 1)
    return model.flip_codes(levels, v_star)


def test_tanh_limiter_sets_the_flip_code():
    # y = A tanh(G (x + v) / A) reaches a slicer offset of 0.2 V at
    # v = A / G artanh(0.8) - x = 7.066 mV, 28.3 steps of 0.25 mV above code 256.
    # A linear stage of the same gain would flip at 266.
    tree = synthetic()
    tree["limiter"]["offset_v"] = 0.0
    tree["slicer"]["offset_v"] = [0.2, 0.2, -0.2, 0.0]
    assert constant_flips(tree, 10.1e-3).tolist() == [285, 285, 147, 216]


def test_trim_weight_and_limiter_offset_move_the_flip_code():
    tree = synthetic()
    tree["limiter"]["offset_v"] = 0.0
    tree["slicer"]["offset_v"] = [0.2] * 4
    tree["trim"]["bit_weight_v"] = [0.5e-3 * 2 ** bit for bit in range(9)]
    assert constant_flips(tree, 10.1e-3).tolist() == [271] * 4
    tree["limiter"]["offset_v"] = 2.0e-3
    assert constant_flips(tree, 10.1e-3).tolist() == [267] * 4


def test_flip_codes_agree_with_the_whole_limiter(tree):
    char = model.parse(tree)
    bits = model.lane_pattern("victim", model.SETTLE_BITS + model.TABLE_BITS)
    levels = model.trim_voltage(char.weights, np.arange(512), char.reference)
    row = model.flip_row(char, 3, bits, levels)
    assert row.eye.height > 0.03

    time, x = model.frontend(char, 3, model.SETTLE_BITS + model.TABLE_BITS)
    starts = np.arange(model.SETTLE_BITS, model.SETTLE_BITS + model.TABLE_BITS) * UI
    window = model.PHASE_WINDOW_UI * UI
    thresholds = char.slicer_offset[np.arange(model.TABLE_BITS) % 4]
    sent = np.asarray(bits[model.SETTLE_BITS:model.SETTLE_BITS + model.TABLE_BITS])
    for trim in (200, 240, 256, 280):
        time_y, y, _ = model.limiter(char, 3, time, x, levels[trim])
        decided = [np.interp(starts + row.eye.centre_delay + shift, time_y, y) > thresholds
                   for shift in (-window, 0.0, window)]
        worst = np.where(sent == 1, np.all(decided, axis=0), np.any(decided, axis=0))
        assert np.array_equal(worst, trim >= row.flip)


def test_flip_codes_of_a_dac_that_is_not_monotonic():
    levels = np.array([0.0, 1.0, 3.0, 2.0, 4.0])
    v_star = np.array([-1.0, 0.5, 2.5, 1.5, 5.0, np.inf, -np.inf])
    flips = model.flip_codes(levels, v_star)
    assert flips.tolist() == [0, 1, 4, 2, 5, 5, 0]
    assert model.inexact_bits(levels, v_star, flips) == 1


# ------------------------------------------------------------------------------
# margin and clock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("weak", [0, 1])
def test_margin_is_set_by_the_weakest_bit_either_way(weak):
    values = np.array([0.10, -0.10, 0.10, -0.10])
    values[weak] = 0.02 if weak == 0 else -0.03
    margins = model.bit_margins(values, np.full(4, 10.0), np.zeros(4), [1, 0, 1, 0],
                                np.array([0.005, -0.005, 0.0, 0.0]), 1e-3, 1e-3, 1e-12)
    expected = (0.015 if weak == 0 else 0.025) - 1e-3 - model.Q_1E12 * 0.01
    assert margins.min() == pytest.approx(expected)
    assert np.argmin(margins) == weak


def test_margin_adds_noise_and_jitter_in_power():
    margins = model.bit_margins([0.2], [3.0], [4e9], [1], np.zeros(1), 0.0, 1e-3, 1e-12)
    assert margins[0] == pytest.approx(0.2 - model.Q_1E12 * 5e-3)
    wrong = model.bit_margins([-0.2], [0.0], [0.0], [1], np.zeros(1), 0.0, 1e-3, 1e-12)
    assert wrong[0] == pytest.approx(-0.2)


def test_margin_plot_without_matplotlib_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    run = model.LongRun(eye=None, delays=np.zeros(2), margins=np.zeros(2), noise_code=4, noise=1e-3)
    with pytest.raises(model.ModelError):
        model.margin_plot(run, "tt", 3, 256, tmp_path / "margin.png")


@pytest.mark.parametrize("centre, delay, phase", [(1.3e-9, 0.1e-9, 1.2e-9), (0.05e-9, 0.1e-9, 1.55e-9),
                                                  (2.0e-9, 0.3e-9, 0.1e-9)])
def test_clock_phase_wraps_into_four_ui(centre, delay, phase):
    assert model.clock_phase(centre, delay) == pytest.approx(phase, abs=1e-15)


def test_noise_of_the_nearest_code_measured(tree):
    char = model.parse(tree)
    assert model.noise_of(char, 2) == (2, 1.0e-3)
    assert model.noise_of(char, 3) == (4, 1.2e-3)
    assert model.noise_of(char, 7) == (4, 1.2e-3)


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

def broken(tree, change):
    result = copy.deepcopy(tree)
    change(result)
    return result


@pytest.mark.parametrize("change", [
    lambda t: t["limiter"].pop("pole_hz"),
    lambda t: t["frontend"]["victim"].pop("5"),
    lambda t: t["frontend"]["aggressor_b"]["2"]["im"].pop(),
    lambda t: t["trim"]["bit_weight_v"].pop(),
    lambda t: t["slicer"]["offset_v"].append(0.0),
    lambda t: t["frontend"]["offset_v"].update({"3": float("nan")}),
    lambda t: t["frontend"]["victim"]["0"]["re"].__setitem__(7, float("nan")),
    lambda t: t["limiter"].update({"gain": "16"}),
    lambda t: t["frontend"].update({"frequency_hz": t["frontend"]["frequency_hz"][:2000]}),
    lambda t: t["frontend"]["frequency_hz"].__setitem__(10, 0.0),
    lambda t: t.update({"ui_s": 200e-12}),
    lambda t: t["frontend"].update({"noise_rms_v": {}}),
])
def test_garbled_characterisation_fails(tree, change):
    with pytest.raises(model.ModelError):
        model.parse(broken(tree, change))


def test_cli_fails_on_missing_and_garbled_files(tmp_path, capsys):
    assert model.main(["compare", str(tmp_path / "absent.json"), str(tmp_path / "lane.txt"),
                       "--bits", "320", "--boost", "2", "--trim", "256"]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "frontend": ')
    assert model.main(["compare", str(garbled), str(tmp_path / "lane.txt"),
                       "--bits", "320", "--boost", "2", "--trim", "256"]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_cli_fails_on_a_missing_lane_table(tmp_path, tree, capsys):
    path = tmp_path / "char.json"
    path.write_text(json.dumps(tree))
    assert model.main(["compare", str(path), str(tmp_path / "lane.txt"),
                       "--bits", "320", "--boost", "2", "--trim", "256"]) == 1
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def compare_with_lane(tmp_path, tree, capsys, time, signal, extra=()):
    lines = ["time v(xlane.slicer_inp) v(xlane.slicer_inn)"]
    lines += [f"{t:.9e} {0.9 + v / 2:.9e} {0.9 - v / 2:.9e}" for t, v in zip(time, signal)]
    (tmp_path / "lane.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "char.json").write_text(json.dumps(tree))
    assert model.main(["compare", str(tmp_path / "char.json"), str(tmp_path / "lane.txt"),
                       "--bits", "320", "--boost", "4", "--trim", "256", *extra]) == 0
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("scale, error", [(1.25, 20.0), (0.8, 25.0)])
def test_compare_against_a_scaled_copy_of_the_model(tmp_path, tree, capsys, scale, error):
    char = model.parse(tree)
    time, x = model.frontend(char, 4, 320)
    time_y, y, _ = model.limiter(char, 4, time, x, 0.0)
    result = compare_with_lane(tmp_path, tree, capsys, time_y, scale * y)
    assert result["lane_eye_height_mv"] == pytest.approx(scale * result["model_eye_height_mv"], rel=1e-3)
    assert result["model_error_pct"] == pytest.approx(error, abs=0.02)
    assert result["phase_difference_ui"] == 0.0
    assert result["width_difference_ui"] == 0.0


@pytest.mark.parametrize("side", ["early", "late"])
def test_compare_counts_the_width_that_the_lane_loses(tmp_path, tree, capsys, side):
    # the lane is the model's waveform with its eye shut over four phase steps at
    # one end of the model's open span, pulled through zero against each bit
    char = model.parse(tree)
    bits = model.lane_pattern("victim", 320)
    time, x = model.frontend(char, 4, 320)
    time_y, y, _ = model.limiter(char, 4, time, x, 0.0)
    last = min(int((time_y[-1] - model.EYE_SPAN_UI * model.UI) / model.UI), 320)
    found = model.eye(time_y, y, bits, model.SETTLE_BITS, last)
    step = model.UI / model.STEPS
    low = found.centre_delay - (found.width_ui * model.STEPS - 1) / 2 * step
    high = found.centre_delay + (found.width_ui * model.STEPS - 1) / 2 * step
    start = low - step / 2 if side == "early" else high - 3.5 * step
    phase = (time_y - start) % model.UI
    shut = phase < 4 * step
    result = compare_with_lane(tmp_path, tree, capsys, time_y, np.where(shut, -1.2 * y, y),
                               ["--longrun-width", "0.75"])
    assert result["model_eye_width_ui"] == pytest.approx(found.width_ui, abs=1e-3)
    # Both edges are interpolated between phase steps, so the shut four steps
    # count as four to five.
    assert 4 / model.STEPS <= result["width_difference_ui"] <= 5 / model.STEPS
    assert result["longrun_width_less_difference_ui"] == pytest.approx(
        0.75 - result["width_difference_ui"], abs=1.5e-3)


def test_compare_prints_no_long_run_width_unless_given_one(tmp_path, tree, capsys):
    char = model.parse(tree)
    time, x = model.frontend(char, 4, 320)
    time_y, y, _ = model.limiter(char, 4, time, x, 0.0)
    result = compare_with_lane(tmp_path, tree, capsys, time_y, y)
    assert "longrun_width_less_difference_ui" not in result


def test_compare_refuses_a_garbled_long_run_width(tmp_path, tree):
    (tmp_path / "lane.txt").write_text("time v(xlane.slicer_inp) v(xlane.slicer_inn)\n")
    (tmp_path / "char.json").write_text(json.dumps(tree))
    with pytest.raises(SystemExit):
        model.main(["compare", str(tmp_path / "char.json"), str(tmp_path / "lane.txt"),
                    "--bits", "320", "--boost", "4", "--trim", "256", "--longrun-width", "wide"])


def test_run_writes_a_table_that_trains_to_its_codes(tmp_path, capsys):
    # weaker aggressors, so that the eye stays open over the table's phase window
    aggressor = 45 * (S / (2 * np.pi * 1e9)) * pole(1e9) * pole(3e9) * np.exp(-S * 150e-12)
    (tmp_path / "char.json").write_text(json.dumps(synthetic(aggressor=aggressor)))
    assert model.main(["run", str(tmp_path / "char.json"), "--dir", str(tmp_path / "run"),
                       "--bits", "300"]) == 0
    result = figures(capsys.readouterr().out)
    table = training.read_table(tmp_path / "run" / "table.tab")
    trained = training.train(table)
    assert (result["boost_code"], result["trim_code"]) == (trained["boost_code"], trained["trim_code"])
    assert training.errors(table, trained["boost_code"], trained["trim_code"]) == 0
    assert result["eye_height_mv"] > 100
    assert result["flag_search_failed"] == 0
    assert result["clock_phase_ns"] == pytest.approx(
        (result["eye_centre_ns"] - 0.06) % 1.6, abs=1e-4)
