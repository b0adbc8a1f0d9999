========================
TIA margin, attempt 6
========================

The aim is the TIA's bandwidth at ss, aimed at 1.05 GHz on the extracted layout at no
more noise than 443.0 nArms, on the wider booster cascodes of f997d42 (1.022 GHz and
438.5 nArms at ss, extracted), which were not kept either (TIA margin, attempt 7).

Change: both load resistors 4% lower (10.75 um of 1 um rppd in place of 11.2 um), the
step that took the extracted layout from 0.963 to 1.004 GHz (TIA bandwidth, attempt 8).
Schematic of f997d42 with the change.

Runs: ``tclsh bench/sim.tcl`` on ``bench/tia_bw.sp`` at ss and ``tclsh
bench/noise.tcl -corner ss``, each with the TIA from a copy of ``spice/tia.sp`` with the
change (schematic, no wiring). The table below gives the figures.

.. table:: Load resistor at ss, schematic

   ========= =============== ============== ===============
   load      bandwidth (GHz) Zt (kOhm)      noise (nArms)
   ========= =============== ============== ===============
   11.2u     1.1665          2.524          472.48
   10.75u    1.2057          2.435          489.27
   ========= =============== ============== ===============

Not kept. The band widens by 39 MHz and the noise rises by 16.8 nArms, about 4 nArms
for each 10 MHz, so the 28 MHz still wanted at ss on the extracted layout would cost
about 12 nArms and take the noise over 443.0 nArms.
