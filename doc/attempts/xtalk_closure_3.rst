============================
Crosstalk closure, attempt 3
============================

The row is the specification's crosstalk closure (eye height lost at the CTLE output
when both aggressors run, at most 25%), run by ``bench/xtalk.tcl`` at ss on the
schematic TIA, with the change made in both halves of the TIA.

Change: booster of 128 um at twice the current with half its load, common-gate device 24 um.

Result: 25.5% at code 4 and 15.0% at code 7, so 25.5% for the worse code, schematic at ss.

The booster's bandwidth doubles, which lowers the input impedance where code 7 boosts, but code 4 is set by the coupling below 500 MHz. The attempt also cost 4 mV of the CTLE-output eye at code 4, and the model then kept code 6 at ss with an eye of 0.58 UI, so the TIA stays as built.

The attempts are summarised in rufrx design failures, section 12.
