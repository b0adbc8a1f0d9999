========================
TIA bandwidth, attempt 1
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz), run by ``signoff run signoff/tia.toml`` on Magic's
extraction of ``layout/tia.tcl`` at ss. Each attempt was run on the layout as it stood
after the one before.

Change: 100 kOhm rhigh between each common-gate drain and its OTA gate, and even-finger devices with their drains inside.

Result: 0.74 GHz before, 0.82 GHz after, extracted layout at ss.

The OTA gate no longer loads the drain at 1 GHz. The follower gate and the coupling capacitor's plates stay on it.

The attempts are summarised in rufrx design failures, section 14.
