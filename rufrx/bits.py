# ==============================================================================
# bits.py  received bits against the PRBS sent
# ==============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass
class Comparison:
    errors: int
    checked: int
    offset: int          # sent index of received bit 0
    latency: float       # from the start of a sent bit to its capture, s


def compare(received, capture_times, sent, ui, settle, latency_window):
    """Count wrong bits once each, after finding the latency once.

    received[j] was captured at capture_times[j] and is sent bit j + offset.
    Every offset that puts the capture of received bit 0 within latency_window
    of its sent bit is tried; the one with the fewest errors (the shorter
    latency on a tie) is kept. Sent bits before settle are not compared.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    capture_times = np.asarray(capture_times, dtype=float)
    if len(received) == 0 or len(received) != len(capture_times):
        raise ValueError("received bits and capture times differ in number or are empty")
    if not set(np.unique(received)) <= {0, 1} or not set(np.unique(sent)) <= {0, 1}:
        raise ValueError("bits must be 0 or 1")
    earliest, latest = latency_window
    first_capture = capture_times[0]
    lowest = int(np.ceil((first_capture - latest) / ui))
    highest = int(np.floor((first_capture - earliest) / ui))
    best = None
    for offset in range(highest, lowest - 1, -1):
        index = np.arange(len(received)) + offset
        valid = (index >= settle) & (index < len(sent))
        if not valid.any():
            continue
        errors = int(np.count_nonzero(received[valid] != sent[index[valid]]))
        if best is None or errors < best.errors:
            best = Comparison(errors=errors,
                              checked=int(np.count_nonzero(valid)),
                              offset=offset,
                              latency=float(first_capture - offset * ui))
    if best is None:
        raise ValueError("no latency within the window compares any settled bit")
    return best
