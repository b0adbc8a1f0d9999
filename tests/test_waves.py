# ==============================================================================
# test_waves.py  wrdata reader and crossings
# ==============================================================================

import numpy as np
import pytest

from rufrx.waves import WaveError, crossings, read_table

GOOD = """ time           v(a)           i(v1)
 0.0000000e+00  0.0000000e+00  1.0000000e-03
 1.0000000e-09  1.0000000e+00 -2.0000000e-03
 2.0000000e-09  0.0000000e+00  0.0000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = read_table(write(tmp_path, GOOD))
    assert list(table) == ["time", "v(a)", "i(v1)"]
    assert table["i(v1)"][1] == pytest.approx(-2e-3)


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 0\n 1 1\n",
    GOOD.replace("-2.0000000e-03", ""),
    GOOD.replace("1.0000000e+00", "1.0x"),
    GOOD.replace("1.0000000e+00", "nan"),
    GOOD.replace(" 2.0000000e-09", " 0.5000000e-09"),
    " time v(a)\n 0 0\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(WaveError):
        read_table(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt")


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, -1) == pytest.approx([1.75])
