========================
TIA margin, attempt 4
========================

The aims are the booster load drop at ss_cold (0.110 V against the architecture's
0.2 V) and the TIA's bandwidth at ss (1.007 GHz on the extracted layout of a1defe8,
aimed at 1.05 GHz). The input level is the booster's gate-source voltage, so a booster
with a lower threshold lowers the input and leaves more of the supply to the booster
load and the common-gate device.

Change: both boosters (``xmboostmain`` and ``xmboostdummy``) 0.25, 0.3 or 0.35 um long
in place of 0.2 um at 96 um. Schematic of a1defe8 with the change.

Runs: ``tclsh bench/sim.tcl`` on ``bench/tia_bw.sp`` at ss and on ``bench/tia_tb.sp``
at ss_cold, and ``tclsh bench/noise.tcl -corner ss``, each with the TIA from a copy of
``spice/tia.sp`` with the change. The table below gives the figures.

.. table:: Booster length, schematic

   ====== ======================== ====================== ===================
   length drop at ss_cold (V)      bandwidth at ss (GHz)  noise at ss (nArms)
   ====== ======================== ====================== ===================
   0.2u   0.110                    1.1537                 474.04
   0.25u  0.129                    1.1796                 486.38
   0.3u   0.140                    1.1802                 495.91
   0.35u  not run                  1.1695                 505.08
   ====== ======================== ====================== ===================

Not kept. The lower input level raises the drop and so the booster's current, which
widens the band but adds 12 nArms for 26 MHz at 0.25 um, about 5 nArms for each
10 MHz, and takes the noise at ss over the 443.0 nArms that the extracted layout gave.
The drop at ss_cold stays under its budget.
