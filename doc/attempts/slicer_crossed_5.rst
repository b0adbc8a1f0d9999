==========================================
Slicer at the crossings, attempt 5
==========================================

1 Change
========

The NAND SR latch was given a pull-down on each output from an inverter of the other
latch node, with keepers gated off while a driver acts, at the 8 um tail. The inverters
had 0.3 um PMOS and 1 um NMOS devices and the pull-downs were 2 um. The offset bench
also counted the inverter on latp.

2 Results
=========

The table gives the offset sigma and the delay to resolve 5 mV.

   ===================== ================== ========== ========== ===============
   SR latch              sigma ff_hot_low   sigma ss   sigma tt   delay ss (ps)
   ===================== ================== ========== ========== ===============
   NAND                  3.644              2.963      2.909      570.0
   inverters, 2 um       3.597              2.948      2.884      551.5
   ===================== ================== ========== ========== ===============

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

The falling output still came 128 ps after the rising one at ss. The weak inverter PMOS
turned the pull-down on late, and the pull-down fought the half-on pull-up of the
winning node. The design as committed uses 0.6 um inverter PMOS devices and 4 um pull-
downs, which bring the gap to 84 ps.
