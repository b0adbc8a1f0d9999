=====================================
LA at the crossed corners, attempt 4
=====================================

The figures are the LA's gain at ss (``bench/la_tb.sp``, schematic, not to fall) and
the phase margin of each stage's common-mode loop, with the loop broken at the loop
device's gate and a replica of that gate loading the amplifier (design run, schematic).

Change: the PMOS-input loop amplifier with 32 um inputs, and the sense divider at
40 kOhm a side into 11 kOhm for 0.27 vdd, with the tail devices of attempt 3.

Result: every LA device keeps at least 61.9 mV, but the LA's gain falls from 20.88 to
20.33 dB at tt and from 18.93 to 18.73 dB at ss (with stage 3 at ``neutral=1.6``), and
the phase margin of the loop falls from 53 to 74 degrees over the corners to 51 to 63.

The divider draws 29 uA from the loads in place of 15 uA, which the pair no longer
carries, so gm falls by 3%. The 32 um inputs hold about 0.3 pF on the divider's middle
node, and with 7 kOhm there they put a pole near 70 MHz, close to the loop's unity gain.
Both were dropped. The kept design takes 60 kOhm a side into 15 kOhm (19 uA) and 16 um
inputs, which give 19.16 dB at ss and a phase margin of 55 to 74 degrees.
