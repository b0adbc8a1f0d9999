# ==============================================================================
# eye.py  inner eye height and width from a differential waveform
# ==============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float       # inner eye height at the best phase, in the waveform's unit
    width_ui: float     # span of phases with an open eye around the best one
    best_delay: float   # delay from bit start to the best phase, s
    centre_delay: float # delay from bit start to the middle of the open span, s


def edge(heights, index, side):
    """Where the eye shuts beyond its last open delay index, in steps.

    The height is taken as linear between the open delay and the next closed
    one, so a width is not rounded to whole steps. At the end of the span the
    eye is counted half a step beyond its last open delay.
    """
    beyond = index + side
    if not 0 <= beyond < len(heights):
        return index + side / 2
    fraction = heights[index] / (heights[index] - heights[beyond])
    return index + side * fraction


def inner_eye(time, signal, bits, ui, first, last, span_ui=8, steps=64):
    """Inner eye of signal against the bits sent, over bits first to last - 1.

    Bit n starts at n * ui at the source. Every delay from 0 to span_ui UI in
    steps of ui / steps is tried as the sampling delay; at each, the height is
    the lowest sample of a 1 less the highest sample of a 0. The best delay
    gives the height, and the run of open delays around it gives the width.
    """
    bits = np.asarray(bits)
    if not 0 <= first < last <= len(bits):
        raise ValueError(f"bits {first} to {last} lie outside the {len(bits)} sent")
    chosen = bits[first:last]
    if chosen.min() == chosen.max():
        raise ValueError("the compared bits hold only one value")
    step = ui / steps
    delays = np.arange(span_ui * steps) * step
    starts = np.arange(first, last) * ui
    sample_times = starts[None, :] + delays[:, None]
    if sample_times.max() > time[-1] or sample_times.min() < time[0]:
        raise ValueError("the waveform does not cover the compared bits and delays")
    samples = np.interp(sample_times, time, signal)
    ones = np.where(chosen[None, :] == 1, samples, np.inf).min(axis=1)
    zeros = np.where(chosen[None, :] == 0, samples, -np.inf).max(axis=1)
    heights = ones - zeros
    best = int(np.argmax(heights))
    low = high = best
    if heights[best] > 0:
        while low > 0 and heights[low - 1] > 0:
            low -= 1
        while high < len(heights) - 1 and heights[high + 1] > 0:
            high += 1
        width = (edge(heights, high, +1) - edge(heights, low, -1)) * step / ui
    else:
        width = 0.0
    return Eye(height=float(heights[best]),
               width_ui=float(width),
               best_delay=float(delays[best]),
               centre_delay=float((delays[low] + delays[high]) / 2))
