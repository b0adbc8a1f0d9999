========================
TIA bandwidth, attempt 2
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz), run by ``signoff run signoff/tia.toml`` on Magic's
extraction of ``layout/tia.tcl`` at ss. Each attempt was run on the layout as it stood
after the one before.

Change: coupling capacitors of 0.5 pF instead of 1 pF, which halves their plates on the drain (1.2% divider loss, 122 kHz high-pass corner).

Result: 0.82 GHz before, 0.86 GHz after, extracted layout at ss.

The plates were the largest single load left on the drain.

The attempts are summarised in rufrx design failures, section 14.
