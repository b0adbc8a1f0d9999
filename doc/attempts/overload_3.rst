=====================
Overload, attempt 3
=====================

The row is the specification's stretch row on overload (PRBS7 without bit errors at
1.6 mApp of victim photocurrent at ss, on transistors), run by ``bench/overload.tcl``
on the schematic TIA of the same unlanded branch as attempt 1, with the drift check.

Change: the wider loop device replaced by a switch across the loop device's 500 Ohm
degeneration, whose gate is the loop gate shifted down by one threshold, so that the
same device takes up to 1.2 mA at ss and nothing is added at the input; the clamp of
attempt 2 with a 16 um shunt.

Result: 0 bit errors of 136 compared, drift -1.11%, input from 0.20 to 0.59 V, schematic at ss.

At the normal drive the TIA bench's figures move by under 1.2%, the shunt stays off
(its gate at 0.44 V or below, at most 0.07 uA at the victim and a mean under 0.02 uA
at the aggressors), and the TIA's noise rises by 0.4 to 0.8%. The clamp does not meet
the plan's threshold of 200 to 300 uApp: at ss it stays off at 400 uApp, and at ff it
passes 1.7 uA at 300 uApp, because the detector is referred to the supply while the
booster's load drop moves from 0.21 V (ss) to 0.38 V (ff). A detector referred to the
dummy's regulated gate would hold it; that was not built. The design was not carried
into the lane as built: the second cut's lower load leaves 7 nArms of noise margin at
ss, which the shunt's 0.4 to 0.8% would nearly take, the clamp adds 15 devices and a
3.7 pF capacitor that are not drawn, and its reference was trimmed for the earlier
booster.

The attempts are summarised in rufrx design failures, section 18.
