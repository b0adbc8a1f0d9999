========================
TIA margin, attempt 5
========================

The aim is the TIA's bandwidth at ss on the extracted layout, 1.007 GHz on commit
feb43be against the row's 1.0 GHz, aimed at 1.05 GHz, at no more noise than 443.0 nArms.
Most of the wiring left on the drain and the follower gate belongs to the coupling
capacitor's plates (TIA bandwidth, attempt 7).

Change: both coupling capacitors 0.35 pF (15.3 um a side) in place of 0.5 pF
(18.2 um), in the schematic and the layout of feb43be, with the gate resistor unchanged,
which moves the high-pass corner from 122 to 175 kHz.

Runs: ``make extracted`` on the changed tree, then ``tclsh bench/sim.tcl`` on
``bench/tia_bw.sp`` at ss with its TIA include pointed at Magic's netlist
(``build/extracted/tia.spice``) and ``tclsh bench/noise.tcl -corner ss -tia
build/layout/tia_lane.spice``. The table below gives the figures, extracted layout.

.. table:: Coupling capacitor, extracted layout at ss

   ============ =============== ============== ============== ================ ================
   capacitor    bandwidth (GHz) Zt (kOhm)      noise (nArms)  drain wiring (fF) gate wiring (fF)
   ============ =============== ============== ============== ================ ================
   0.5 pF       1.0074          2.508          441.67         9.70             13.07
   0.35 pF      1.0229          2.479          448.22         9.12             11.01
   ============ =============== ============== ============== ================ ================

Not kept. The smaller plates take 0.6 fF off the drain and 2.1 fF off the follower
gate, most of it to the output's shield, and the band widens by 15.5 MHz. The divider
that the capacitor forms with the 12 fF at the follower gate loses 1.2% more of the
signal, and the noise rises by 6.5 nArms, over the 443.0 nArms held.
