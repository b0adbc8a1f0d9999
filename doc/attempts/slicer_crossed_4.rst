==========================================
Slicer at the crossings, attempt 4
==========================================

1 Change
========

The input pair was lengthened from 30 um at 0.25 um to 27.5 um at 0.30 um in 11 fingers,
10% more gate area, to cut the relative length difference. The pair's length term was
1.37 mV at ff_hot_low and 0.08 mV at ss_cold.

2 Results
=========

The table gives the offset sigma, the pair's share at ff_hot_low and the delay to
resolve 5 mV.

   ================ ================== ========== ========== ============ ===============
   input pair       sigma ff_hot_low   sigma ss   sigma tt   pair share   delay ss (ps)
   ================ ================== ========== ========== ============ ===============
   30 um, 0.25 um   3.644              2.963      2.909      2.510        570.0
   27.5 um, 0.30 um 3.973              3.193      3.112      2.850        582.7
   ================ ================== ========== ========== ============ ===============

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

The pair's length term rose to 1.99 mV. The lower W/L raises the overdrive, and at 85 °C
the length acts on the current through the mobility factor more than through the
threshold, so a longer pair is worse. Every other share rose too, because the pair's
gain fell.
