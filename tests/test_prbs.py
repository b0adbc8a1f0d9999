# ==============================================================================
# test_prbs.py  PRBS generators
# ==============================================================================

import pytest

from rufrx.prbs import POLYNOMIALS, prbs


@pytest.mark.parametrize("order", sorted(POLYNOMIALS))
def test_maximal_length(order):
    period = (1 << order) - 1
    bits = prbs(order, 1, 2 * period)
    assert bits[:period] == bits[period:]
    assert sum(bits[:period]) == 1 << (order - 1)
    shorter = [p for p in range(1, period) if period % p == 0]
    assert all(bits[p:p + period] != bits[:period] for p in shorter)


def test_prbs7_recurrence():
    bits = prbs(7, 0x35, 300)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))


def test_seed_one_starts_with_six_zeros():
    assert prbs(7, 1, 8) == [0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 128), (8, 1)])
def test_bad_arguments(order, seed):
    with pytest.raises(ValueError):
        prbs(order, seed, 10)
