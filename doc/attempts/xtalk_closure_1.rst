============================
Crosstalk closure, attempt 1
============================

The row is the specification's crosstalk closure (eye height lost at the CTLE output
when both aggressors run, at most 25%), run by ``bench/xtalk.tcl`` at ss on the
schematic TIA, with the change made in both halves of the TIA.

Change: none: the lane as built, the baseline of the attempts.

Result: 27.8% at code 4 and 30.9% at code 7, so 30.9% for the worse code, schematic at ss.

The closure follows the aggressors' TIA input swing, 24 mV at ss against 15 mV at tt, through the 13.5 fF between adjacent bond wires.

The attempts are summarised in rufrx design failures, section 12.
