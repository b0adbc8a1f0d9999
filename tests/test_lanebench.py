# ==============================================================================
# test_lanebench.py  lane bench figures from synthetic waveforms
# ==============================================================================

import numpy as np
import pytest

from rufrx import lanebench

UI = lanebench.UI


def table(**columns):
    time = np.linspace(0, 40e-9, 4001)
    result = {"time": time}
    for name, value in columns.items():
        result[name] = value(time) if callable(value) else np.full_like(time, value)
    return result


def supplies(vdd_current, clock_current=0.0, clock_level=0.6):
    columns = {"i(vdd)": vdd_current}
    for phase in range(4):
        columns[f"v(clk{phase})"] = clock_level
        columns[f"i(vclock{phase})"] = clock_current
    return table(**{name.replace("(", "_").replace(")", "_"): value for name, value in columns.items()})


def rename(columns):
    return {name.replace("_", "(", 1)[:-1] + ")" if name != "time" else name: value
            for name, value in columns.items()}


def test_energy_counts_supply_and_clock_pins():
    # 1 mA from 1.2 V over 100 bits of 400 ps is 0.48 pJ a bit; each clock pin
    # takes 0.1 mA at 0.6 V, another 0.024 pJ a bit each
    columns = rename(supplies(-1e-3, -0.1e-3))
    energy = lanebench.energy_per_bit(columns, 1.2, 100)
    assert energy == pytest.approx(0.48e-12 + 4 * 0.024e-12, rel=1e-6)


def test_energy_of_a_sinking_supply_is_negative():
    columns = rename(supplies(+1e-3))
    assert lanebench.energy_per_bit(columns, 1.2, 100) < 0


@pytest.mark.parametrize("sign", [+1, -1])
def test_excursion_is_the_largest_departure_either_way(sign):
    columns = table(node=lambda t: 0.4 + sign * 0.03 * np.sin(2 * np.pi * t / 10e-9) ** 2
                    - sign * 0.01 * (t > 30e-9))
    assert lanebench.excursion(columns, "node") == pytest.approx(0.03, rel=1e-3)


def test_buffer_delay_from_pin_to_internal_clock():
    square = lambda shift: (lambda t: 1.2 * (np.sin(2 * np.pi * (t - shift) / 1.6e-9) > 0))
    columns = {"time": np.linspace(0, 16e-9, 160001)}
    columns["v(clk0)"] = square(0.2e-9)(columns["time"])
    columns["v(xlane.xslicer0.clki)"] = square(0.25e-9)(columns["time"])
    assert lanebench.buffer_delay(columns, 1.2) == pytest.approx(50e-12, abs=0.2e-12)


def test_missing_table_fails(tmp_path):
    code = lanebench.main(["lane", str(tmp_path / "absent.txt"), "--bits", "320", "--vdd", "1.2"])
    assert code == 1


def capture_table(clock):
    """Eight capture lines holding 1 on even lines and 0 on odd ones."""
    columns = {"time": np.linspace(0, 40e-9, 4001)}
    columns["v(clk_div)"] = clock(columns["time"]) if callable(clock) else np.full(4001, clock)
    for line in range(8):
        columns[f"v(capture{line})"] = np.full(4001, 1.2 if line % 2 == 0 else 0.0)
    return columns


def test_captured_bits_eight_a_clk_div_edge():
    clock = lambda t: np.where((t % 3.2e-9) < 1.6e-9, 0.0, 1.2)
    bits, times, edges = lanebench.captured_bits(capture_table(clock), 1.2, 5.13e-9)
    assert len(edges) > 0 and edges[0] > 5.13e-9
    assert len(bits) == 8 * len(edges)
    assert list(bits[:8]) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert times[0] == times[7] == edges[0]


def test_received_words_without_clk_div_fails():
    with pytest.raises(lanebench.WaveError):
        lanebench.received_words(capture_table(0.0), 1.2, 5.13e-9)
    bits, _, edges = lanebench.captured_bits(capture_table(0.0), 1.2, 5.13e-9)
    assert len(bits) == 0 and len(edges) == 0
