==========================================
Slicer at the crossings, attempt 1
==========================================

1 Change
========

The tail device was made narrower at the same length, from 8 um in 4 fingers to 6 um in
3 and to 4 um in 2, with the NAND SR latch and every other device unchanged. A weaker
tail keeps the tail node up while the pair integrates, so the pair runs at a lower
overdrive and divides the latch's mismatch by more.

2 Results
=========

The table gives the offset sigma and the delay to resolve 5 mV for both widths.

   ========== ================== ========== ========== ===============
   tail       sigma ff_hot_low   sigma ss   sigma tt   delay ss (ps)
   ========== ================== ========== ========== ===============
   8 um       3.644              2.963      2.909      570.0
   6 um       3.487              2.866      2.834      588.6
   4 um       3.257              2.731      2.722      627.9
   ========== ================== ========== ========== ===============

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

The sigma falls at every corner, but the NAND latch leaves no delay to spend at ss, so
the 4 um tail misses 600 ps and the 6 um tail slows ss by 19 ps. The same tail was kept
later at 5 um behind a faster SR latch (attempt 5 and the design as committed).
