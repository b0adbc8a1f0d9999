=====================
Overload, attempt 2
=====================

The row is the specification's stretch row on overload (PRBS7 without bit errors at
1.6 mApp of victim photocurrent at ss, on transistors), run by ``bench/overload.tcl``
on the schematic TIA of the same unlanded branch as attempt 1, with the drift check.

Change: attempt 1 with an input clamp symmetric about the input's level. A 32 um shunt
ties the input to a low-impedance copy of its own level, made by a replica of the
booster at 1/16 of its width driving a follower, whose current is a copy of the sink
loop's and flows only at overload. A PMOS detector on the regulated gate charges the
shunt's gate within about a bit and a 200 kOhm resistor lets it go in about 10 ns.

Result: 0 bit errors of 136 compared, drift +0.22%, schematic at ss.

The row is met, but the shunt and the wider loop device on the input cost 2.9% of
the TIA's bandwidth and 2.1% of its noise at ss, where neither has the margin.

The attempts are summarised in rufrx design failures, section 18.
