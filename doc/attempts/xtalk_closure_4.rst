============================
Crosstalk closure, attempt 4
============================

The row is the specification's crosstalk closure (eye height lost at the CTLE output
when both aggressors run, at most 25%), run by ``bench/xtalk.tcl`` at ss on the
schematic TIA with no wire estimate on its own nets (``signoff sim`` of a copy of the
lane configuration without the TIA's layout, work tree of 2026-12-22). The aggressor
lanes are wired to the victim's new ports as the array would be, each run between
lanes estimated at 25 fF.

Change: cancellation. Two 9.8 fF MIM capacitors from each lane's booster cascode
source (-1.2 times its input at ss) into the neighbours' inputs, sized to match the
13.5 fF between bond wires at low frequency. The drain-node changes for the TIA's
bandwidth were in the same circuit.

Result: 10.5% at code 4 and 36.6% at code 7, so 36.6% for the worse code, schematic at ss.

The cascode source lags its input by 26 degrees at 1 GHz, because the booster's drain
overlap sits on it with a Miller gain of 2.2 and puts its pole near 2.5 GHz. An AC run
from aggressor A's junction to the victim's CTLE output showed the coupling 13 times
lower at 100 MHz, 2.3 times lower at 600 MHz, only 1.1 to 1.3 times lower at 1 to
1.25 GHz, and 1.3 to 2.4 times higher from 2 to 5 GHz, where the residual current
leads the coupled one. Code 7 boosts that band.

The attempts are summarised in rufrx design failures, section 22.
