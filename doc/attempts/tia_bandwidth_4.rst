========================
TIA bandwidth, attempt 4
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz), run by ``signoff run signoff/tia.toml`` on Magic's
extraction of ``layout/tia.tcl`` at ss. Each attempt was run on the layout as it stood
after the one before.

Change: each load resistor placed over its common-gate drain, leaving tracks of 12.9 and 8.1 um.

Result: 0.88 GHz before, 0.89 GHz after, extracted layout at ss.

14.1 fF stay on each drain and 12.2 fF on each follower gate, of which 8.5 fF are the coupling capacitor's plates and 6.8 fF the metal inside the devices. With no wiring at all on those nets the first extraction reached only 1.04 GHz.

The attempts are summarised in rufrx design failures, section 14.
