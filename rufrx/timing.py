# ==============================================================================
# timing.py  setup and hold margins at the clk_div flip-flops
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from rufrx.waves import crossings

# sg13g2_dfrbpq_1, worst setup and hold at the sharpest tabulated slews of the
# kit's slow library (1.08 V, 125 C), rounded up
FLIP_FLOP_SETUP = 0.20e-9
FLIP_FLOP_HOLD = 0.10e-9


@dataclass
class Margins:
    setup: float    # least data-to-clock time less the setup requirement, s
    hold: float     # least clock-to-data time less the hold requirement, s
    edges: int      # clock edges judged


def retiming_margins(time, clock, data_lines, vdd, start, stop):
    """Setup and hold margins of the clock's rising edges between start and stop.

    For each edge the latest data transition before it and the earliest one
    after it, on any line, set the two windows.
    """
    if not data_lines:
        raise ValueError("no data lines")
    edges = crossings(time, clock, vdd / 2, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise ValueError("fewer than two clock edges in the window")
    changes = np.sort(np.concatenate(
        [np.concatenate([crossings(time, line, vdd / 2, +1), crossings(time, line, vdd / 2, -1)])
         for line in data_lines]))
    setup = hold = np.inf
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes >= edge]
        if len(before):
            setup = min(setup, edge - before[-1])
        if len(after):
            hold = min(hold, after[0] - edge)
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise ValueError("no data transition on one side of the clock edges")
    return Margins(setup=float(setup - FLIP_FLOP_SETUP),
                   hold=float(hold - FLIP_FLOP_HOLD),
                   edges=len(edges))
