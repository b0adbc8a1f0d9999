==========================================
Slicer at the crossings, attempt 3
==========================================

1 Change
========

The precharge devices of the latch nodes were narrowed from 3 um in 2 fingers to 2 um in
1, to cut the channel charge that a 2 nm length difference leaves on the latch at turn-
off. Their length term was 0.90 mV at ff_hot_low.

2 Results
=========

The table gives the offset sigma, the precharge share at ff_hot_low and the delay to
resolve 5 mV.

   =========== ================== ========== ========== ================ ===============
   precharge   sigma ff_hot_low   sigma ss   sigma tt   precharge share  delay ss (ps)
   =========== ================== ========== ========== ================ ===============
   3 um        3.644              2.963      2.909      0.908            570.0
   2 um        3.624              2.951      2.903      0.612            578.7
   =========== ================== ========== ========== ================ ===============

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

The precharge share falls by a third, but the sigma moves by 0.02 mV, and the weaker
reset slows ss by 9 ps.
