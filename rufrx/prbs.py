# ==============================================================================
# prbs.py  PRBS generators for the bench stimulus
# ==============================================================================

# Fibonacci LFSR taps, x^order + x^tap + 1
POLYNOMIALS = {
    7:  (7, 6),
    9:  (9, 5),
    15: (15, 14),
}


def prbs(order, seed, count):
    """First count bits of the PRBS of the given order from a non-zero seed."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}")
    width = order
    if not 0 < seed < (1 << width):
        raise ValueError(f"seed {seed} is not a non-zero {width}-bit state")
    high, low = POLYNOMIALS[order]
    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        bits.append((state >> (width - 1)) & 1)
        state = ((state << 1) | feedback) & ((1 << width) - 1)
    return bits
