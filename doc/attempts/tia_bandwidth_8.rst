========================
TIA bandwidth, attempt 8
========================

The row is the TIA configuration's bandwidth (TIA with pad, ESD and junction at its
input, CTLE load, at least 1.0 GHz), run by ``signoff run signoff/tia.toml`` on Magic's
extraction of ``layout/tia.tcl`` at the layout of attempt 7.

Change: the drain node's load 4% lower, 11.2 um of 1 um rppd in place of 11.65 um in
both halves, in the schematic and the layout.

Result: 0.963 GHz before, 1.004 GHz after, extracted layout at ss (1.284 GHz at tt and
1.555 GHz at ff). The transimpedance falls from 2.584 to 2.500 kOhm at ss.

The drain pole moves with the load, and the wiring of attempts 5 to 7 had left no
more to take. The noise bench on the same extraction gives 443 nArms at ss, 420 at tt
and 380 at ff, against 450, so the load cannot fall much further.

The attempts are summarised in rufrx design failures, section 14.
