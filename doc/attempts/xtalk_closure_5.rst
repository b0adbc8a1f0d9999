============================
Crosstalk closure, attempt 5
============================

The row is the specification's crosstalk closure (eye height lost at the CTLE output
when both aggressors run, at most 25%), run by ``bench/xtalk.tcl`` at ss on the
schematic TIA, each drain loaded by 10 fF as an estimate of its wiring, and the runs
between lanes estimated at 15 fF (``signoff sim`` of a copy of the lane configuration
without the TIA's layout, work tree of 2026-12-22).

Change: the cancelling capacitors sized for the least closure instead of the match at
low frequency, the same size in the bench's neighbour loads. The table below gives
each size (typical value) and its closure.

=============== ============ ============ =============
capacitor (fF)  code 4 (%)   code 7 (%)   closure (%)
=============== ============ ============ =============
13.1            17.5         46.0         46.0
9.8 (attempt 4) 9.6          30.3         30.3
7.6             6.5          22.8         22.8
6.3             7.0          17.9         17.9
4.9             8.6          11.9         11.9
3.6             12.2         14.8         14.8
=============== ============ ============ =============

Result: 11.9% at code 7 and 8.6% at code 4 with 4.9 fF, schematic at ss.

With the lag of the cascode source, the residual at code 7 is least when the
capacitor gives up a third of the low-frequency match. Code 4 is set lower in the
band and stays under 13% over the whole range.

The attempts are summarised in rufrx design failures, section 22.
