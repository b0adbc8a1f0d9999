=======================================
CTLE code 7 at the crossings, attempt 2
=======================================

The CTLE's cascodes keep 31.7 mV of saturation margin at ff_hot_low on the
schematic, under the 50 mV of least_headroom, both before and after the branch 7
change of attempt 1. The margin is about the output level less vdd plus the
cascode's threshold, so it is least with fast devices, hot, at 1.14 V, and a wider
device does not help.

Change: the cascodes (``xmcasp``, ``xmcasn``) at minimum length, 0.13 um for 0.2 um,
which raises their threshold and lowers the pair's drains by the same amount. A
narrower branch 7 switch (12.6 um in 3 fingers for 16 um) was taken with it, because
the shorter cascode also lifts code 0. The table below compares it with the kept
circuit of attempt 1, each from ``tclsh bench/oppoint.tcl -corner CORNER`` and
``tclsh bench/sim.tcl bench/ctle_ac.sp CORNER FOLDER`` on the schematic, work tree
of 2aff970 with each change.

.. table:: Cascodes at 0.13 um against the kept circuit (schematic)

   ========== ============== ============== ============ ============ =========== ===========
   corner     CTLE least     CTLE least     pair margin  cascode      code 0      code 7
              margin, kept   margin, tried  kept, tried  margin kept, kept, tried kept, tried
              (mV)           (mV)           (mV)         tried (mV)   (dB)        (dB)
   ========== ============== ============== ============ ============ =========== ===========
   tt         96.0           91.5           210, 166     114, 161     0.32, 0.36  12.68, 12.53
   ss         73.4           71.7           131, 89      124, 178     0.40, 0.46  12.19, 12.11
   ff         94.4           96.9           292, 246     94, 139      0.26, 0.29  12.82, 12.65
   ss_cold    100.0          88.6           135, 89      201, 250     0.46, 0.47  13.24, 13.01
   ff_hot_low 31.7           55.7           211, 173     32, 78       0.23, 0.32  11.45, 11.40
   ss_bcs     67.5           65.5           122, 82      131, 185     0.40, 0.45  11.48, 11.36
   ff_wcs     89.2           114.9          299, 254     89, 133      0.27, 0.31  13.71, 13.53
   ========== ============== ============== ============ ============ =========== ===========

Every CTLE device then keeps at least 55.7 mV at every corner and crossing, and the
boost budgets are still met. The change was dropped all the same, because the
shorter cascode raises the gain above 1 GHz at every code. At code 4 the noise bench
at ss (``tclsh bench/noise.tcl -corner ss``) gave 476.3 nArms, against 472.6 nArms
for the kept circuit, and the CTLE's own terms rose from 194.4 to 196.1 nArms. The
supply current at tt rose from 3.549 to 3.564 mA.

Two other lengths were run on the AC bench alone, with the kept 16 um switch. At
0.13 um code 0 reached 0.492 dB at ss_cold, and at 0.15 um it reached 0.488 dB,
which leaves no margin on the code 0 budget. The cascode margin at ff_hot_low
therefore stays open. It needs a cascode gate below vdd, because a higher output
level would leave the 0.85 to 1.0 V window at 1.26 V.
