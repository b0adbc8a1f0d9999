========================
TIA margin, attempt 3
========================

The aim is the booster load drop (``boost_load_v`` of the TIA bench, supply less the
regulated gate), which the architecture budgets at 0.2 V and which was 0.110 V at
ss_cold and 0.189 V at ss_bcs. The drop is what the supply leaves above the input level
and the common-gate device's gate-source voltage, so a common-gate device with a
lower threshold raises it.

Change: both common-gate devices (``xmcgmain`` and ``xmcgdummy``) 0.25 or 0.3 um long
in place of 0.2 um at 16 um. The kit's NMOS threshold falls with length. Schematic of
a1defe8 with the change.

Runs: ``tclsh bench/sim.tcl`` on ``bench/tia_tb.sp`` at ss_cold and on
``bench/tia_bw.sp`` at ss, each with its TIA include pointed at a copy of
``spice/tia.sp`` with the change. The table below gives the figures.

.. table:: Common-gate length, schematic

   ====== ======================== ======================== ======================
   length drop at ss_cold (V)      margin at ss_cold (V)    bandwidth at ss (GHz)
   ====== ======================== ======================== ======================
   0.2u   0.110                    0.085                    1.1537
   0.25u  0.125                    0.080                    1.1353
   0.3u   0.134                    0.076                    1.1217
   ====== ======================== ======================== ======================

Not kept. The drop rises by 15 to 24 mV and stays under the 0.2 V budget, while the
longer gate loads the input and the regulated gate and costs 18 to 32 MHz at ss. The
drop at ss_cold stays missed.
