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
    points, stop = characterise.limiter_pattern()
    assert characterise.limiter_fit_stop() == pytest.approx(64 * characterise.UI)
    assert characterise.limiter_fit_stop() == pytest.approx(stop)
    assert characterise.LIMITER_LEVELS_MV[-1] == 64


def test_limiter_fit_ignores_the_output_after_its_window():
    time, x = pattern_wave()
    stop = (characterise.LIMITER_LEAD_BITS + 4 * characterise.LIMITER_GROUP_BITS) * characterise.UI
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


def delayed_pole(resistance, corner, delay=0.4e-9, frequencies=None):
    f = characterise.frequencies() if frequencies is None else frequencies
    return resistance / (1 + 1j * f / corner) * np.exp(-2j * math.pi * f * delay)


def write_sweep(folder, source, code, response):
    write_response(characterise.response_path(folder, source, code), response, characterise.ac_frequencies())


def test_sweep_points_are_those_of_ngspice_ac_dec():
    points = characterise.ac_frequencies()
    # 'ac dec 80 9.765625e6 2.6e10' in ngspice 45 gives 275 points, the last at the stop
    assert len(points) == 275
    assert points[0] == pytest.approx(characterise.STEP_HZ)
    assert points[1] == pytest.approx(1.005080948e7, rel=1e-8)
    assert points[-1] == pytest.approx(26e9)
    assert points[-2] == pytest.approx(2.526226872e10, rel=1e-8)


def test_response_reader_round_trip(tmp_path):
    points = characterise.ac_frequencies()
    write_sweep(tmp_path, "victim", 3, delayed_pole(2500.0, 1e9, frequencies=points))
    found = characterise.read_response(tmp_path, "victim", 3)
    exact = delayed_pole(2500.0, 1e9)
    assert len(found) == characterise.BINS
    assert np.max(np.abs(found - exact)) < 1e-3 * 2500.0


def test_fill_keeps_the_delay_and_the_pulse():
    points = characterise.ac_frequencies()
    for delay in (0.2e-9, 0.6e-9):
        exact = delayed_pole(2500.0, 1e9, delay)
        filled = characterise.fill(delayed_pole(2500.0, 1e9, delay, points))
        assert np.max(np.abs(filled - exact)) < 1e-3 * 2500.0
        assert characterise.pulse_peak(filled, 20e-6) == pytest.approx(
            characterise.pulse_peak(exact, 20e-6), rel=1e-4)
    # values one point out of place move the response well past that
    later = np.append(points[1:], points[-1] * points[-1] / points[-2])
    slipped = characterise.fill(delayed_pole(2500.0, 1e9, 0.4e-9, later))
    assert np.max(np.abs(slipped - delayed_pole(2500.0, 1e9))) > 1e-2 * 2500.0


def test_spline_known_answer():
    x = np.linspace(0.0, 3.0, 7)
    xi = np.linspace(0.0, 3.0, 61)
    # a natural spline is exact on a straight line and close on a gentle curve
    assert np.allclose(characterise.spline(x, 2 - 3 * x, xi), 2 - 3 * xi, atol=1e-12)
    assert np.max(np.abs(characterise.spline(x, np.sin(x), xi) - np.sin(xi))) < 2e-3
    assert characterise.spline(x, -np.sin(x), xi)[20] == pytest.approx(-math.sin(1.0), abs=2e-3)


def test_fill_of_two_poles_is_tight():
    points = characterise.ac_frequencies()
    response = 2500.0 / ((1 + 1j * points / 1.5e9) * (1 + 1j * points / 4e9)) * np.exp(-0.4e-9j * 2 * math.pi * points)
    exact = 2500.0 / ((1 + 1j * characterise.frequencies() / 1.5e9) * (1 + 1j * characterise.frequencies() / 4e9)) \
        * np.exp(-0.4e-9j * 2 * math.pi * characterise.frequencies())
    filled = characterise.fill(response)
    assert np.max(np.abs(filled - exact)) < 2e-5 * 2500.0
    assert characterise.pulse_peak(filled, 20e-6) == pytest.approx(characterise.pulse_peak(exact, 20e-6), rel=1e-5)
    # the same points with the magnitude halved or the phase inverted are not the same response
    assert characterise.pulse_peak(characterise.fill(response / 2), 20e-6) == pytest.approx(
        characterise.pulse_peak(exact, 20e-6) / 2, rel=1e-4)
    assert characterise.pulse_peak(characterise.fill(-response), 20e-6) == pytest.approx(
        -characterise.pulse_peak(exact, 20e-6), rel=1e-4)


def test_fill_refuses_a_phase_that_turns_too_fast_or_a_short_sweep():
    points = characterise.ac_frequencies()
    # a resonance at 3 GHz turns the phase by pi within one point
    resonant = 2500.0 / (1 - (points / 3e9) ** 2 + 1j * points / 3e9 / 500)
    with pytest.raises(CharacterisationError):
        characterise.fill(resonant)
    with pytest.raises(CharacterisationError):
        characterise.fill(delayed_pole(2500.0, 1e9, frequencies=points)[:-1])


def test_response_reader_rejects_garbled_table(tmp_path):
    write_sweep(tmp_path, "victim", 0, delayed_pole(2500.0, 1e9, frequencies=characterise.ac_frequencies()))
    path = characterise.response_path(tmp_path, "victim", 0)
    lines = path.read_text().splitlines()
    lines[40] = " 3.9e8 2.1e3 x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError):
        characterise.read_response(tmp_path, "victim", 0)


def test_response_reader_rejects_wrong_grid_and_missing_file(tmp_path):
    points = characterise.ac_frequencies()
    response = delayed_pole(2500.0, 1e9, frequencies=points)
    path = characterise.response_path(tmp_path, "victim", 0)
    write_response(path, response, 2 * points)
    with pytest.raises(CharacterisationError):
        characterise.read_response(tmp_path, "victim", 0)
    write_response(path, response[:-1], points[:-1])
    with pytest.raises(CharacterisationError):
        characterise.read_response(tmp_path, "victim", 0)
    path.unlink()
    with pytest.raises(CharacterisationError):
        characterise.read_response(tmp_path, "victim", 0)


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

RAW = """Title: rufrx frontend bench
Date: Mon Dec 21 14:49:29  2026
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(pd_in)\tvoltage
\t1\tv(xlane.xafe.ctle_outp)\tvoltage
\t2\tv(n.xlane.xafe.xtia.xm1.nsg13_lv_nmos#gp)\tvoltage
\t3\ti(vdd)\tcurrent
\t4\tv(xlane.xafe.ctle_outn)\tvoltage
Values:
 0\t4.000000e-01
\t9.230000e-01
\t1.100000e-01
\t-1.300000e-02
\t9.180000e-01
"""


def test_nodesets_of_circuit_nodes_only(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    values = characterise.read_operating_point(path)
    assert values["v(xlane.xafe.ctle_outp)"] == pytest.approx(0.923)
    assert values["v(xlane.xafe.ctle_outn)"] == pytest.approx(0.918)
    lines = [line for line in characterise.nodesets(values).splitlines() if not line.startswith("*")]
    assert lines == [".nodeset v(pd_in)=4.000000000e-01",
                     ".nodeset v(xlane.xafe.ctle_outp)=9.230000000e-01",
                     ".nodeset v(xlane.xafe.ctle_outn)=9.180000000e-01"]


def test_nodesets_leave_out_thermal_and_held_nodes():
    values = {"v(pd_in)": 0.4, "v(xlane.xafe.xtia.x97.dt)": 0.0, "v(photo_victim)": 0.0123,
              "v(xlane.xafe.ctle_outp)": 0.923}
    lines = [line for line in characterise.nodesets(values, {"photo_victim"}).splitlines()
             if not line.startswith("*")]
    assert lines == [".nodeset v(pd_in)=4.000000000e-01", ".nodeset v(xlane.xafe.ctle_outp)=9.230000000e-01"]


DECK = """rufrx frontend bench
.include sources.inc
vdd      vdd      0 {vdd}
iiref    vdd      iref 50u
bclock0 drive0 0 v = {vdd} * u(time - 1e-9)
+ * 1
vclock0 clock0 drive0 0
bload load 0 i = 1e-6
ebuffer 0 mirror pd_in 0 1
.subckt bondwire a1 a2
vinner a1 0 0
.ends bondwire
.control
echo "x 0 0"
.endc
"""


def test_held_nodes_of_a_deck_and_its_include(tmp_path):
    (tmp_path / "sources.inc").write_text("* photocurrents\nVvictim photo_victim 0 dc 1.2e-2 ac 0\n")
    deck = tmp_path / "char_op.sp"
    deck.write_text(DECK)
    assert characterise.held_nodes(deck) == {"vdd", "drive0", "photo_victim", "mirror"}
    (tmp_path / "sources.inc").unlink()
    with pytest.raises(CharacterisationError):
        characterise.held_nodes(deck)



def test_an_include_keeps_the_case_of_its_path(tmp_path):
    folder = tmp_path / "Lane_F12_TT"
    folder.mkdir()
    (folder / "Sources.inc").write_text("* photocurrents\nVvictim Photo_Victim 0 dc 1.2e-2 ac 0\n")
    deck = folder / "char_op.sp"
    deck.write_text(DECK.replace("sources.inc", "Sources.inc"))
    assert characterise.held_nodes(deck) == {"vdd", "drive0", "photo_victim", "mirror"}


RESISTORS = """rufrx frontend bench
.include half.inc
xtop a tap 0 rhigh w=0.5u l=10u b=0
xtop2 tap 0 0 rhigh w=0.5u l=10u b=0
rplain a 0 1k
xlane a 0 lane
.subckt lane in vss
xhalf in vss half
xload in mid vss rppd w=1u l=10u b=0
cmid mid vss 10f
.ends lane
.control
echo "xfake p q 0 rppd"
.endc
"""

HALF = """* half
.subckt half in vss
xfar in tap vss rppd w=1u l=24u b=0
xnear tap gate out rhigh w=0.5u l=50u
+ b=0
xsink in vss vss rhigh w=1u l=2.4u b=0
xm out gate vss vss sg13_lv_nmos w=1u l=1u
.ends half
"""


def test_resistor_nodes_by_full_name(tmp_path):
    (tmp_path / "half.inc").write_text(HALF)
    deck = tmp_path / "char_op.sp"
    deck.write_text(RESISTORS)
    assert characterise.resistor_nodes(deck) == {"tap", "xlane.xhalf.tap"}


def test_resistor_nodes_reject_garbled_and_missing_files(tmp_path):
    deck = tmp_path / "char_op.sp"
    deck.write_text(RESISTORS)
    with pytest.raises(CharacterisationError):
        characterise.resistor_nodes(deck)
    (tmp_path / "half.inc").write_text(HALF.replace("xm out gate vss vss sg13_lv_nmos", "xm"))
    with pytest.raises(CharacterisationError):
        characterise.resistor_nodes(deck)


def test_operating_point_reader_rejects_garbled_and_missing_files(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.replace("\t9.180000e-01", "\tx"))
    with pytest.raises(CharacterisationError):
        characterise.read_operating_point(path)
    path.write_text(RAW.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(CharacterisationError):
        characterise.read_operating_point(path)
    path.write_text(RAW.split("Values:")[0] + "Values:\n 0\t4.0e-01\n")
    with pytest.raises(CharacterisationError):
        characterise.read_operating_point(path)
    with pytest.raises(CharacterisationError):
        characterise.read_operating_point(tmp_path / "absent.raw")
    with pytest.raises(CharacterisationError):
        characterise.nodesets({"i(vdd)": 0.01})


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
    assert stop == pytest.approx((characterise.LIMITER_LEAD_BITS + 60) * characterise.UI)
    peaks = []
    group = characterise.LIMITER_GROUP_BITS * characterise.UI
    for index in range(len(characterise.LIMITER_LEVELS_MV)):
        start = (characterise.LIMITER_LEAD_BITS) * characterise.UI + index * group
        inside = [abs(v) for t, v in points if start < t < start + group]
        peaks.append(2 * max(inside) * 1e3)
    assert peaks == pytest.approx(list(characterise.LIMITER_LEVELS_MV))
