=====================
Overload, attempt 1
=====================

The row is the specification's stretch row on overload (PRBS7 without bit errors at
1.6 mApp of victim photocurrent at ss, on transistors), run by ``bench/overload.tcl``
with ``signoff sim`` on a copy of the lane configuration without the TIA's layout, so
on the schematic TIA. The TIA was that of the second cut's first circuit (commit
619c608, cancelling capacitors of 9.8 fF), on a branch that has not landed, with the
overload bench's drift check of the sink loop (mean loop current over the last
PRBS7 period against its value at the operating point, at most 2%).

Change: a wider sink loop alone, a 48 um loop device on the input.

Result: 3 bit errors of 136 compared, drift +4.6%, input from 0.21 to 0.65 V, schematic at ss.

The wider device holds the mean, but the swing still turns the common-gate device off
on ones, and the loop moves during the run, which fails the drift check.

The attempts are summarised in rufrx design failures, section 18.
