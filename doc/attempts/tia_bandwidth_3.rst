========================
TIA bandwidth, attempt 3
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz), run by ``signoff run signoff/tia.toml`` on Magic's
extraction of ``layout/tia.tcl`` at ss. Each attempt was run on the layout as it stood
after the one before.

Change: drain and follower-gate tracks moved into the channel row next to the devices, with nothing beside them.

Result: 0.86 GHz before, 0.88 GHz after, extracted layout at ss.

The wiring on each drain fell, and the metal inside the common-gate, clamp and follower devices became the larger part.

The attempts are summarised in rufrx design failures, section 14.
