========================
TIA margin, attempt 1
========================

The aim is a least headroom of at least 60 mV at ss (project row ``least_headroom``,
at least 50 mV), where the follower current sources (``xmsourcemain`` and its twin)
kept 52.5 mV on the extracted layout of a1defe8. Their margin is what the output
level leaves of the supply less the device's saturation voltage.

Change: the follower sources and the PMOS bias diode resized together at the same
mirror ratio, either 1.2 and 1.4 times wider at 0.3 um or 0.25 and 0.2 um long at
60 um, in the schematic of a1defe8.

Runs: ``tclsh bench/oppoint.tcl -corner ss -tia FILE``, ``tclsh bench/noise.tcl
-corner ss -tia FILE`` and ``tclsh bench/sim.tcl`` on ``bench/tia_bw.sp`` with its TIA
include pointed at FILE, where FILE is a copy of ``spice/tia.sp`` with the change
(schematic, no wiring). The table below gives the figures.

.. table:: Follower source sizes at ss, schematic

   ================== ============= =============== ============== ===============
   source, diode      margin (mV)   bandwidth (GHz) Zt (kOhm)      noise (nArms)
   ================== ============= =============== ============== ===============
   60u, 10u at 0.3u   53.1          1.1537          2.507          474.04
   72u, 12u at 0.3u   63.0          1.1446          2.503          471.75
   84u, 14u at 0.3u   70.6          1.1355          2.496          469.41
   60u, 10u at 0.25u  63.8          1.1550          2.494          475.51
   60u, 10u at 0.2u   77.0          1.1550          2.470          477.11
   72u, 12u at 0.25u  72.7          1.1458          2.486          473.33
   ================== ============= =============== ============== ===============

Not kept. A wider source adds drain junction at ``outp`` and costs 9 MHz at ss for
10 mV, which would take the extracted 1.007 GHz under the bandwidth row. A shorter one
has a lower output resistance, which lowers the follower's gain and with it the
transimpedance, so the noise rises by 1.5 to 3 nArms. The noise that the wider devices
save follows their narrower band. The margin was taken from the follower level instead
(a divider at 0.42 of the supply in place of 0.44).
