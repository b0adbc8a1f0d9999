==========================================
Slicer at the crossings, attempt 6
==========================================

1 Change
========

With the faster SR latch as committed, the tail was narrowed to 4 um in 2 fingers, alone
and with the input pair widened to 33 um and the latch NMOS pair to 20 um in 10 fingers,
both at 0.25 um.

2 Results
=========

The table gives the offset sigma, the delay to resolve 5 mV and the input capacitance at
ss. The slicer bench's capacitance is its transient figure during evaluation
(``cin_evaluate_ff``). The AC figure is that of a scratch deck with the clock held high
and the input at 0.874 V, the lane's common mode at ss.

   ======================== ================== ========== ========== =============== ============ ============
   version                  sigma ff_hot_low   sigma ss   sigma tt   delay ss (ps)   bench (fF)   AC (fF)
   ======================== ================== ========== ========== =============== ============ ============
   NAND latch, 8 um tail    3.644              2.963      2.909      570.0           101.1        87.0
   as committed, 5 um tail  3.346              2.798      2.765      544.1           112.5        86.9
   4 um tail                3.214              2.717      2.699      571.4           126.3        86.8
   4 um tail, wider pairs   2.957              2.524      2.515      593.3           143.6        95.4
   ======================== ================== ========== ========== =============== ============ ============

Every figure is from the schematic, from ``tclsh bench/sim.tcl`` runs of the offset
bench (``slicer_offset``) at ff_hot_low, ss and tt and of the slicer bench
(``slicer_tb``) at ss, on the slicer of commit 9090e35 with the change of section 1. The
slicer
holds no resistor or capacitor, so ss_bcs gives the figures of ss and ff_wcs those of
ff. ff and ss_cold were not run for this attempt. Before the change the sigma was 3.644
mV at ff_hot_low, 2.963 mV at ss and 2.909 mV at tt, and the delay to resolve 5 mV was
570.0 ps at ss.

3 Reason dropped
================

The version with wider pairs is the only one that met 3 mV at ff_hot_low, but it slows
ss by 23 ps, raises the AC input capacitance by 9.6% and the bench's evaluation figure
by 42%, which the last LA stage would see four times over. The 4 um tail alone is 1.4 ps
slower than the NAND design at ss and still misses 3 mV.
