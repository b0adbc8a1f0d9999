# ==============================================================================
# test_offset.py  offset trim rule and the trace of the offset bench
# ==============================================================================

from pathlib import Path

import pytest

from rufrx import offset
from rufrx.offset import OffsetError

CASES = Path(__file__).resolve().parent / "cases"

# front end of 4 mV a code, -90 mV at code 256, slicers at -3, -1, 2 and 5 mV
SLICER_OFFSETS = (-3e-3, -1e-3, 2e-3, 5e-3)


def level(trim):
    return -90e-3 + 4e-3 * (trim - 256)


def decide(trim):
    return [int(level(trim) > threshold) for threshold in SLICER_OFFSETS]


def trace(tried, final=None, check=None, levels=None):
    """Bench trace of the synthetic front end over the trims tried."""
    final = tried[-1] if final is None else final
    check = level(256) if check is None else check
    lines = [f"offset_start trim 256 vdiff {level(256):.6g}"]
    for number, trim in enumerate(tried, start=1):
        values = levels(trim) if levels else [1.2 if bit else -1.2 for bit in decide(trim)]
        fields = " ".join(f"level{k} {value:.6g}" for k, value in enumerate(values))
        lines.append(f"offset_step {number} trim {trim} vdiff {level(trim):.6g} {fields}")
    lines.append(f"offset_final trim {final} vdiff {level(final):.6g}")
    lines.append(f"offset_check trim 256 vdiff {check:.6g}")
    return "\n".join(lines) + "\n"


SEARCH = [256, 384, 320, 288, 272, 280, 276, 278, 279]

# ------------------------------------------------------------------------------
# rule
# ------------------------------------------------------------------------------

def test_ones_and_deviation_of_the_slicer_counts():
    assert offset.ones([0, 0, 0, 0]) == 0
    assert offset.ones([1, 0, 1, 0]) == 2032
    assert offset.deviation(offset.ones([1, 1, 0, 0])) == -32
    assert offset.deviation(offset.ones([1, 1, 1, 0])) == 2000
    assert offset.deviation(offset.ones([1, 1, 1, 1])) == 4032


def test_acceptance_window_is_eight_either_side():
    assert offset.accepted(8) and offset.accepted(-8) and offset.accepted(0)
    assert not offset.accepted(9) and not offset.accepted(-9)


def test_too_many_ones_lower_the_trim():
    assert offset.next_state(256, 128, 2000) == (128, 64)
    assert offset.next_state(256, 128, -32) == (384, 64)
    assert offset.next_state(257, 0, -32) is None
    assert offset.next_state(300, 4, 8) is None


def test_decision_sign():
    assert offset.decision(0.5) == 1
    assert offset.decision(-0.5) == 0
    with pytest.raises(OffsetError):
        offset.decision(float("nan"))


def test_search_ends_where_the_third_slicer_turns():
    # 279 gives 2 mV, which two slicers call 1, and the step has run out
    tried, final, success = offset.search(decide)
    assert tried == SEARCH
    assert final == 279 and not success


def test_swapped_slicer_outputs_run_the_search_away():
    tried, final, _ = offset.search(lambda trim: [1 - bit for bit in decide(trim)])
    assert final == 1 and tried[1] == 128


def test_wrong_decision_count_fails():
    with pytest.raises(OffsetError):
        offset.ones([1, 0, 1])
    with pytest.raises(OffsetError):
        offset.ones([1, 0, 2, 0])


# ------------------------------------------------------------------------------
# trace
# ------------------------------------------------------------------------------

def test_synthetic_trace_gives_the_residual_at_the_final_code():
    figures = offset.result(trace(SEARCH))
    assert figures["final_trim"] == 279
    assert figures["residual_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["start_offset_mv"] == pytest.approx(-90.0, abs=1e-3)
    assert figures["steps"] == 9 and figures["accepted"] == 0


def test_negative_residual_is_taken_as_its_size():
    text = trace(SEARCH).replace("offset_final trim 279 vdiff 0.002", "offset_final trim 279 vdiff -0.003")
    assert offset.result(text)["residual_mv"] == pytest.approx(3.0, abs=1e-6)


def test_recorded_bench_trace():
    figures = offset.result((CASES / "offset_tt_sample1.log").read_text())
    assert figures["final_trim"] == 219
    assert figures["residual_mv"] == pytest.approx(1.77714, abs=1e-5)
    assert figures["start_offset_mv"] == pytest.approx(99.5915, abs=1e-4)


@pytest.mark.parametrize("low", [0, 3])
def test_least_decision_level_in_either_slicer(low):
    def levels(trim):
        values = [1.2 if bit else -1.2 for bit in decide(trim)]
        values[low] = 0.3 if values[low] > 0 else -0.3
        return values
    assert offset.result(trace(SEARCH, levels=levels))["least_decision_v"] == pytest.approx(0.3)


def test_step_against_the_rule_fails():
    # a step that moves up on too many ones, as a swapped sign would
    wrong = trace(SEARCH).replace("offset_step 3 trim 320", "offset_step 3 trim 448")
    with pytest.raises(OffsetError, match="step 3"):
        offset.result(wrong)


def test_trace_cut_short_fails():
    with pytest.raises(OffsetError, match="rule goes on"):
        offset.result(trace(SEARCH[:-1], final=278))


def test_trace_past_the_end_fails():
    with pytest.raises(OffsetError):
        offset.result(trace(SEARCH + [279]))


def test_final_point_at_another_code_fails():
    with pytest.raises(OffsetError, match="final point"):
        offset.result(trace(SEARCH, final=278))


def test_changed_circuit_fails():
    with pytest.raises(OffsetError, match="changed"):
        offset.result(trace(SEARCH, check=level(256) + 1e-3))


@pytest.mark.parametrize("name", ["offset_start", "offset_final", "offset_check", "offset_step 4"])
def test_missing_line_fails(name):
    text = "".join(line + "\n" for line in trace(SEARCH).splitlines() if not line.startswith(name))
    with pytest.raises(OffsetError):
        offset.result(text)


@pytest.mark.parametrize("garbled", ["level2 nan", "level2 1.2.3", "level2 ", "vdiff x"])
def test_garbled_line_fails(garbled):
    text = trace(SEARCH).replace("level2 1.2", garbled, 1).replace("vdiff -0.09", garbled, 1)
    with pytest.raises(OffsetError):
        offset.result(text)


def test_empty_log_fails():
    with pytest.raises(OffsetError):
        offset.result("ngspice log without a trace\n")


def test_report_of_a_missing_log_exits_non_zero(tmp_path, capsys):
    assert offset.main(["report", str(tmp_path / "none.log"), "--cpu", "1"]) == 1
    assert "offset:" in capsys.readouterr().err


def test_report_prints_the_figures(tmp_path, capsys):
    log = tmp_path / "offset.log"
    log.write_text(trace(SEARCH))
    assert offset.main(["report", str(log), "--cpu", "61.25"]) == 0
    printed = capsys.readouterr().out
    assert "residual_mv = 2.000\n" in printed
    assert "final_trim = 279\n" in printed and "cpu_s = 61.2\n" in printed


# ------------------------------------------------------------------------------
# photocurrent
# ------------------------------------------------------------------------------

def test_held_source_is_the_prbs7_mean():
    # (64 x 22.2 + 63 x 2.2) / 127 uA, in mA as the detector reads it
    assert "vvictim photo_victim 0 dc 1.227874e-02" in offset.held_source()
