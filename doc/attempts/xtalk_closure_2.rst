============================
Crosstalk closure, attempt 2
============================

The row is the specification's crosstalk closure (eye height lost at the CTLE output
when both aggressors run, at most 25%), run by ``bench/xtalk.tcl`` at ss on the
schematic TIA, with the change made in both halves of the TIA.

Change: common-gate device widened to 32 um, booster load 1.2 times.

Result: 28.4% at code 4 and 25.8% at code 7, so 28.4% for the worse code, schematic at ss.

The wider device lowers the input impedance at low frequency, but its gate loads the booster's output and the gain at 1 GHz falls.

The attempts are summarised in rufrx design failures, section 12.
