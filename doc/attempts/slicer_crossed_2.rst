==========================================
Slicer at the crossings, attempt 2
==========================================

1 Change
========

The cross-coupled PMOS pair of the latch was resized, to 8 um at 0.25 um (less threshold
roll-off with length) and to 4 um in 2 fingers at 0.18 um (less current at the sampling
point). Its length term was 1.30 mV of the 3.644 mV sigma at ff_hot_low.

2 Results
=========

The table gives the offset sigma, the PMOS pair's share at ff_hot_low and the delay to
resolve 5 mV.

   ================ ================== ========== ========== ============== ===============
   latch PMOS       sigma ff_hot_low   sigma ss   sigma tt   PMOS share     delay ss (ps)
   ================ ================== ========== ========== ============== ===============
   6 um, 0.18 um    3.644              2.963      2.909      1.401          570.0
   8 um, 0.25 um    3.575              2.981      2.904      1.195          607.7
   4 um, 0.18 um    3.571              2.949      2.889      1.062          603.2
   ================ ================== ========== ========== ============== ===============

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

The PMOS share falls by less than a fifth either way, because its length term hardly
follows the device's size, and both versions slow ss past 600 ps. The longer device
loads the latch nodes and the narrower one restores the winning node later.
