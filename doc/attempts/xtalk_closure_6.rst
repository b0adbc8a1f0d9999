============================
Crosstalk closure, attempt 6
============================

The row is the specification's crosstalk closure (eye height lost at the CTLE output
when both aggressors run, at most 25%), run by ``bench/xtalk.tcl`` at every corner in
the CI run of d51fed2 on the extracted TIA.

Change: the TIA's second cut as built. The cancelling capacitors of attempt 5 (4.9 fF),
a booster at 1.5 times its current in a 1.5 times wider device with its cascode, a
narrower sink device and clamp, a load 4% lower and the compact redraw.

Result: 9.05% at tt, 7.85% at ss and 7.81% at ff, each the worse of codes 4 and 7, extracted layout.

On the schematic, an earlier step of the same cut (resistor bodies on an n-well tied
to the output, a load 4% higher) gave 11.65%, 13.07% and 8.34%. The extracted TIA has
less bandwidth, and with it less of the coupling that the lag of the cascode source
leaves above 1 GHz.

The attempts are summarised in rufrx design failures, section 22.
