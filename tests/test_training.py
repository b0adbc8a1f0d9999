# ==============================================================================
# test_training.py  flip tables and the training rule
# ==============================================================================

import numpy as np
import pytest

from rufrx import training
from rufrx.prbs import prbs
from rufrx.training import (BITS, CODES, Table, TableError, errors, eye, ones,
                            read_table, train, write_table)

SENT = np.array(prbs(7, 1, BITS), dtype=np.int64)


def box(edges):
    """Table whose bits at code c flip at edges[c] = (one, zero): every one
    goes to 1 at trim one, every zero at trim zero."""
    flip = np.empty((CODES, BITS), dtype=np.int64)
    for code, (one, zero) in enumerate(edges):
        flip[code] = np.where(SENT == 1, one, zero)
    return Table(flip=flip, sent=SENT.copy())


def spans_table(spans, centre=256):
    """Error-free codes centre - span // 2 .. centre - span // 2 + span - 1."""
    edges = []
    for span in spans:
        low = centre - span // 2
        edges.append((low, low + span) if span > 0 else (centre + 5, centre - 5))
    return box(edges)


# ------------------------------------------------------------------------------
# counts
# ------------------------------------------------------------------------------

def test_prbs_holds_32_more_ones():
    assert SENT.sum() == 2048
    assert BITS - SENT.sum() == 2016


def test_counts_at_the_edges():
    table = box([(250, 262)] * CODES)
    assert ones(table, 0, 249) == 0
    assert ones(table, 0, 250) == 2048
    assert ones(table, 0, 261) == 2048
    assert ones(table, 0, 262) == BITS
    assert errors(table, 0, 249) == 2048
    assert errors(table, 0, 250) == 0
    assert errors(table, 0, 261) == 0
    assert errors(table, 0, 262) == 2016


def test_eye_edges_are_exclusive():
    table = box([(250, 262)] + [(300, 290)] * 7)
    assert eye(table, 0) == (249, 262)
    assert eye(table, 1) is None


# ------------------------------------------------------------------------------
# training
# ------------------------------------------------------------------------------

def test_widest_code_and_centre():
    table = box([(250, 262)] * 3 + [(240, 270)] + [(250, 262)] * 4)
    result = train(table)
    assert result["spans"] == [12, 12, 12, 30, 12, 12, 12, 12]
    assert result["boost_code"] == 3
    assert result["trim_code"] == (239 + 270) // 2
    assert result["calibrated_trim"] == 256
    assert result["lock_code"] == 5
    assert all(result[flag] == 0 for flag in training.FLAGS)


def test_open_edges_at_both_ends():
    table = box([(0, 512)] * CODES)
    result = train(table)
    assert result["spans"] == [512] * CODES
    assert result["boost_code"] == 0
    assert result["trim_code"] == 255


@pytest.mark.parametrize("spans, margin, kept", [
    ([10, 20, 24, 0, 0, 0, 0, 0], 4, 1),     # wider by exactly the margin
    ([10, 24, 20, 0, 0, 0, 0, 0], 4, 1),     # the same pair the other way round
    ([10, 20, 25, 0, 0, 0, 0, 0], 4, 2),     # wider by the margin and one
    ([10, 25, 20, 0, 0, 0, 0, 0], 4, 1),
    ([10, 20, 21, 0, 0, 0, 0, 0], 0, 2),
    ([10, 20, 20, 0, 0, 0, 0, 0], 0, 1),     # a tie keeps the lower code
])
def test_margin(spans, margin, kept):
    result = train(spans_table(spans), margin=margin)
    assert result["spans"] == spans
    assert result["boost_code"] == kept


def test_calibration_steers_into_the_eye():
    table = box([(300, 320)] * CODES)
    trim, steps = training.calibrate(table, 2, 4)
    assert (trim, steps) == (304, 5)
    result = train(table)
    assert result["calibrated_trim"] == 304
    assert result["trim_code"] == (299 + 320) // 2


def test_calibration_time_out_in_words():
    table = box([(300, 320)] * CODES)
    needed = 1 + 5 * (4 + 129)
    assert train(table, cal_timeout=needed)["calibration_failed"] == 0
    late = train(table, cal_timeout=needed - 1)
    assert late["calibration_failed"] == 1
    assert late["lock_failed"] == 1
    assert (late["boost_code"], late["trim_code"]) == (5, 256)


def test_lock_time_out_in_words():
    table = box([(250, 262)] * CODES)
    assert train(table, lock_timeout=4 + 129)["lock_failed"] == 0
    assert train(table, lock_timeout=4 + 128)["lock_failed"] == 1


def test_search_time_out_restores_the_calibration():
    # 256 is accepted, the scan takes 6 steps up and 7 down at every code
    table = box([(250, 262)] * CODES)
    per_code = 2 + (1 + 6 + 7) * (4 + 129)
    whole = 1 + CODES * per_code
    assert train(table, search_timeout=whole)["search_failed"] == 0
    late = train(table, search_timeout=whole - 1, default_code=1)
    assert late["search_failed"] == 1
    assert (late["boost_code"], late["trim_code"]) == (1, 256)

    partial = train(table, search_timeout=3 * per_code)
    assert partial["spans"] == [12, 12] + [0] * 6


def test_search_time_out_keeps_a_moved_calibration():
    table = box([(300, 320)] * CODES)
    result = train(table, search_timeout=1000)
    assert result["search_failed"] == 1
    assert (result["boost_code"], result["trim_code"]) == (5, 304)


def test_default_code():
    assert training.REGISTERS["default_code"] == 5
    result = train(box([(250, 262)] * CODES))
    assert result["lock_code"] == 5
    assert result["lock_attempts"] == 1


# closed at every code but one, tried from the default code upwards modulo 8
@pytest.mark.parametrize("open_code, attempts", [(7, 3), (1, 5), (4, 8), (6, 2)])
def test_lock_retries_code_by_code(open_code, attempts):
    edges = [(300, 290)] * CODES
    edges[open_code] = (250, 262)
    result = train(box(edges))
    assert result["lock_attempts"] == attempts
    assert result["lock_code"] == open_code
    assert result["boost_code"] == open_code


@pytest.mark.parametrize("value", [0, 512])
def test_offset_beyond_the_dac(value):
    table = Table(flip=np.full((CODES, BITS), value, dtype=np.int64), sent=SENT.copy())
    result = train(table)
    assert result["calibration_failed"] == 1
    assert result["lock_failed"] == 1
    assert result["search_failed"] == 0
    assert result["data_error"] == 1
    assert (result["boost_code"], result["trim_code"]) == (5, 256)


def test_bad_registers():
    table = box([(250, 262)] * CODES)
    with pytest.raises(ValueError):
        train(table, margins=4)
    with pytest.raises(ValueError):
        train(table, default_trim=512)


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------

def test_round_trip(tmp_path):
    table = box([(250, 262)] * 3 + [(240, 270)] + [(0, 512)] * 4)
    path = tmp_path / "table.tab"
    write_table(path, table, ["written by a test", "corner tt"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["// written by a test", "// corner tt"]
    assert len(lines) == 2 + (CODES + 1) * BITS
    back = read_table(path)
    assert np.array_equal(back.flip, table.flip)
    assert np.array_equal(back.sent, table.sent)


def damaged(tmp_path, change):
    path = tmp_path / "table.tab"
    write_table(path, box([(250, 262)] * CODES), ["test"])
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines.pop(),                               # short
    lambda lines: lines.append("000"),                       # long
    lambda lines: lines.__setitem__(5, "201"),               # over 0x200
    lambda lines: lines.__setitem__(-1, "002"),              # sent bit 2
    lambda lines: lines.__setitem__(-1, f"{1 - int(lines[-1]):03x}"),   # not PRBS7
    lambda lines: lines.__setitem__(9, "0x10"),              # not $readmemh
    lambda lines: lines.__setitem__(9, "zz"),
    lambda lines: lines.__setitem__(9, ""),
    lambda lines: lines.insert(20, "// late comment"),
])
def test_damaged_file_fails(tmp_path, change):
    with pytest.raises(TableError):
        read_table(damaged(tmp_path, change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "none.tab")


def test_bad_table_is_not_written(tmp_path):
    table = box([(250, 262)] * CODES)
    table.flip[0, 0] = 513
    with pytest.raises(TableError):
        write_table(tmp_path / "table.tab", table, [])


def test_expect_prints_figures(tmp_path, capsys):
    path = tmp_path / "table.tab"
    write_table(path, box([(250, 262)] * 3 + [(240, 270)] + [(250, 262)] * 4), ["test"])
    assert training.main(["expect", str(path), "--margin", "20"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["boost_code"] == "0"
    assert lines["span3"] == "30"
    assert lines["search_failed"] == "0"


def test_expect_fails_on_a_damaged_file(tmp_path):
    path = damaged(tmp_path, lambda lines: lines.pop())
    assert training.main(["expect", str(path)]) == 1
