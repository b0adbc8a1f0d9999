# ==============================================================================
# conftest.py  shared helpers of the tests
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

UI = 400e-12


def nrz(bits, high, low, ui=UI, ramp=20e-12, delay=0.0, rise_late=0.0, step=1e-12):
    """Waveform of bits with linear edges centred on the boundaries.

    Rising edges can be made late by rise_late, a duty-cycle distortion that
    closes the eye from the left by exactly that much.
    """
    time = np.arange(0, (len(bits) + 10) * ui, step)
    signal = np.full_like(time, high if bits[0] else low)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = delay + index * ui + (rise_late if bits[index] else 0.0)
        start, end = (low, high) if bits[index] else (high, low)
        ramp_part = np.clip((time - centre) / ramp + 0.5, 0, 1)
        mask = time >= centre - ramp / 2
        signal[mask] = start + (end - start) * ramp_part[mask]
    shift = time < delay
    signal[shift] = high if bits[0] else low
    return time, signal
