# ==============================================================================
# test_overload.py  overload bench photocurrent and figures
# ==============================================================================

import numpy as np
import pytest

from rufrx import overload, stimulus
from rufrx.lanebench import SLICER_INPUT

UI = stimulus.UI
VDD = 1.14
RELEASE = 5.13e-9
FIRST_EDGE = 6.0e-9
OFFSET = 2                       # sent index of the first captured bit
STEP = 10e-12


# ------------------------------------------------------------------------------
# synthetic lane table
# ------------------------------------------------------------------------------

def lane_table(bits, flips=(), stuck=None, nodes=None):
    """wrdata table of a lane that delivers the sent PRBS at a 5.2 ns latency."""
    sent = stimulus.lane_bits("victim", bits)
    time = np.arange(0.0, bits * UI + STEP / 2, STEP)
    clock = np.where(((time - FIRST_EDGE) % 3.2e-9 < 1.6e-9) & (time >= FIRST_EDGE), VDD, 0.0)
    word = np.floor((time - FIRST_EDGE) / 3.2e-9).astype(int)
    table = {"time": time, "v(clk_div)": clock}
    for line in range(8):
        index = 8 * word + line + OFFSET
        value = np.zeros_like(time)
        inside = (word >= 0) & (index < bits)
        value[inside] = np.array(sent)[index[inside]]
        for flipped in flips:
            value[inside & (index == flipped)] = 1 - value[inside & (index == flipped)]
        if stuck is not None:
            value[:] = stuck
        table[f"v(capture{line})"] = value * VDD
    ramp = time / time[-1]
    defaults = {
        SLICER_INPUT[0]: 0.6 + 0.1 * ramp, SLICER_INPUT[1]: 0.6 - 0.1 * ramp,
        "v(pd_in)": 0.5 + 0 * ramp,
        overload.PROBES["tia_input"]: 0.40 + 0.35 * ramp,
        overload.PROBES["cg_drain"]: 0.90 - 0.60 * ramp,
        overload.PROBES["regulated"]: 0.80 + 0.10 * ramp,
        overload.PROBES["sink_gate"]: 0.45 + 0.60 * ramp,
        overload.PROBES["sink_source"]: 0.05 + 0.075 * ramp,
        overload.PROBES["tia_outp"]: 0.85 - 0.05 * ramp,
        overload.PROBES["tia_outn"]: 0.85 + 0 * ramp,
        overload.REPLICAS["load"]: -1 / 3e3 + 0 * ramp,
        overload.REPLICAS["sink"]: -1 / 2.5e3 + 0 * ramp,
        overload.REPLICAS["degeneration"]: -1 / 500 + 0 * ramp,
    }
    defaults.update(nodes or {})
    table.update(defaults)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, data, fmt="%.7e")
    return str(path)


def run_figures(path, bits, capsys):
    status = overload.main(["figures", path, "--bits", str(bits), "--vdd", str(VDD),
                            "--release", str(RELEASE), "--cpu", "940"])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values


# ------------------------------------------------------------------------------
# photocurrent
# ------------------------------------------------------------------------------

def test_victim_swings_between_overload_levels_from_its_mean():
    levels = [value for _, value in stimulus.pwl_corners(overload.victim_lines(40))]
    assert levels[0] == pytest.approx((64 * 1.78 + 63 * 0.18) / 127, rel=1e-6)
    assert min(levels) == pytest.approx(0.18)
    assert max(levels) == pytest.approx(1.78)


def test_stimulus_keeps_aggressors_at_their_normal_drive(tmp_path):
    path = tmp_path / "photo.inc"
    overload.write_stimulus(path, 40)
    text = path.read_text()
    assert text.count("pwl(") == 3
    assert stimulus.source_lines("aggressor_a", "photo_aggressor_a", 40) in text
    assert stimulus.source_lines("aggressor_b", "photo_aggressor_b", 40) in text


def test_swapped_levels_are_refused():
    with pytest.raises(ValueError):
        overload.victim_lines(40, low=1.78, high=0.18)


# ------------------------------------------------------------------------------
# bits
# ------------------------------------------------------------------------------

def test_clean_lane_has_no_errors(tmp_path, capsys):
    status, values = run_figures(write_table(tmp_path / "t.txt", lane_table(188)), 188, capsys)
    assert status == 0
    assert values["bit_errors"] == 0
    assert values["bits_checked"] >= 127
    assert values["latency_ns"] == pytest.approx(5.2, abs=0.01)
    assert values["cpu_s_per_bit"] == pytest.approx(5.0)


def test_flipped_bits_are_counted_once_each(tmp_path, capsys):
    table = lane_table(188, flips=(40, 41, 100))
    status, values = run_figures(write_table(tmp_path / "t.txt", table), 188, capsys)
    assert status == 0
    assert values["bit_errors"] == 3


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_lane_is_far_from_zero_errors(tmp_path, capsys, level):
    table = lane_table(188, stuck=level)
    status, values = run_figures(write_table(tmp_path / "t.txt", table), 188, capsys)
    assert status == 0
    assert values["bit_errors"] >= 0.4 * values["bits_checked"] >= 40
    assert values["received_ones_pct"] == 100 * level


def test_count_keeps_the_fewer_errors_in_either_order():
    sent = stimulus.lane_bits("victim", 188)
    times = np.repeat(FIRST_EDGE + 3.2e-9 * np.arange(18), 8)
    good = np.array(sent[OFFSET:OFFSET + 144])
    other = np.array(sent[OFFSET + 3:OFFSET + 147])
    for received in (good, other):
        errors, checked, _ = overload.count_errors(received, times, sent)
        assert errors == 0 and checked > 100


def test_no_word_counts_every_settled_bit():
    sent = stimulus.lane_bits("victim", 188)
    assert overload.count_errors(np.array([], dtype=int), np.array([]), sent) == (152, 152, None)


def test_lane_without_word_clock_counts_every_settled_bit(tmp_path, capsys):
    table = lane_table(188)
    table["v(clk_div)"] = np.zeros_like(table["time"])
    status, values = run_figures(write_table(tmp_path / "t.txt", table), 188, capsys)
    assert status == 0
    assert values["bit_errors"] == values["bits_checked"] == 152


# ------------------------------------------------------------------------------
# nodes
# ------------------------------------------------------------------------------

def test_node_extremes_and_sink_state(tmp_path, capsys):
    status, values = run_figures(write_table(tmp_path / "t.txt", lane_table(188)), 188, capsys)
    assert status == 0
    assert values["tia_input_min_v"] == pytest.approx(0.40, abs=1e-4)
    assert values["tia_input_max_v"] == pytest.approx(0.75, abs=1e-4)
    assert values["cg_drain_min_v"] == pytest.approx(0.30, abs=1e-4)
    assert values["cg_drain_max_v"] == pytest.approx(0.90, abs=1e-4)
    assert values["sink_gate_start_v"] == pytest.approx(0.45, abs=1e-4)
    assert values["sink_gate_end_v"] == pytest.approx(1.05, abs=1e-4)
    assert values["tia_input_start_v"] == pytest.approx(0.40, abs=1e-4)
    assert values["load_current_min_ua"] == pytest.approx(80.0, abs=0.1)
    assert values["load_current_max_ua"] == pytest.approx(280.0, abs=0.1)
    assert values["sink_loop_start_ua"] == pytest.approx(100.0, abs=0.1)
    assert values["sink_loop_end_ua"] == pytest.approx(250.0, abs=0.1)
    assert values["sink_resistor_start_ua"] == pytest.approx(160.0, abs=0.1)
    assert values["tia_output_min_mv"] == pytest.approx(-50.0, abs=0.1)
    assert values["tia_output_max_mv"] == pytest.approx(0.0, abs=0.1)
    assert values["slicer_input_max_mv"] == pytest.approx(200.0, abs=0.1)


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path, capsys):
    assert run_figures(str(tmp_path / "none.txt"), 188, capsys)[0] == 1


def test_garbled_table_fails(tmp_path, capsys):
    path = write_table(tmp_path / "t.txt", lane_table(188))
    with open(path, "a") as out:
        out.write("7.6e-08 garbled\n")
    assert run_figures(path, 188, capsys)[0] == 1


def test_missing_probe_fails(tmp_path, capsys):
    table = lane_table(188)
    del table[overload.PROBES["sink_gate"]]
    assert run_figures(write_table(tmp_path / "t.txt", table), 188, capsys)[0] == 1


def test_dead_replica_fails(tmp_path, capsys):
    table = lane_table(188)
    table[overload.REPLICAS["degeneration"]] = np.zeros_like(table["time"])
    assert run_figures(write_table(tmp_path / "t.txt", table), 188, capsys)[0] == 1


def test_short_run_fails(tmp_path, capsys):
    path = write_table(tmp_path / "t.txt", lane_table(100))
    assert run_figures(path, 188, capsys)[0] == 1
