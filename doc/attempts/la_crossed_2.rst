=====================================
LA at the crossed corners, attempt 2
=====================================

The figure is the least saturation margin of the LA's devices, at least 50 mV at every
corner, from the LA's operating point in ``bench/la_tb.sp`` (schematic, tracking bias
of 9090e35), confirmed by ``bench/oppoint.tcl``.

Change: the common-mode loop amplifier of ``la_stage`` given PMOS inputs (16 um by 1 um)
on a 20 uA PMOS tail (8 um by 1 um from a 4 um diode) and an NMOS mirror, with sense and
reference divided to 0.40 vdd. Every other device as in 9090e35.

Result: the reference input device, which had sat at −43 mV at ff_hot_low, keeps 218 mV
or more. The PMOS tail is out of saturation at every corner, by 12 mV at tt, 56 mV at ss
and 81 mV at ss_bcs.

The PMOS inputs need about 0.5 V of source-gate voltage, so at 0.40 vdd their sources
sit at 0.95 to 0.99 V and leave the tail about 0.2 V under a 1.14 V supply. The level
was lowered to 0.27 vdd and then 0.255 vdd in the kept design, with a wider tail.
