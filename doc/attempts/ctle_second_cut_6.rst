==============================================
CTLE noise share, second cut, attempt 6
==============================================

The budget is that of attempt 1 (architecture, section 11): at most 130 nArms at ss
and code 4, at most 1.2 pJ/bit at tt, and 11 dB at code 7 at every corner and
crossing.

Change: current sources at lower gm/Id in the headroom that the bias step freed.
Their noise power at a given current goes with gm/Id, and in the second cut at ss the tails
keep 110 mV of saturation margin and the bleed 185 mV. The tails, the bleed sink and the mirror
diode went from L 0.5 to 0.75 um at the same width, the trim devices and their diode
to 1.5 um, and in a second design the bleed sources and their diode to 0.75 um.

Runs as in attempt 1, at ss, with the margins (vds - vdsat) from an operating point
behind the schematic TIA at every corner.

.. table:: Longer current sources (ss)

   ================================================= ====== ======= ======= ======= ============
   design                                            code 7 tails   share   lane    least margin
                                                     (dB)   (nArms) (nArms) (nArms) (mV, corner)
   ================================================= ====== ======= ======= ======= ============
   attempt 1, last row                               11.78  86.2    161.4   433.3   not run
   tails 0.75 um, trim 1.5 um                        12.18  85.5    164.9   453.6   not run
   resistor tails, shared trim device, bleed 0.75 um 11.98  58.8    137.5   420.9   -18 (ss_bcs)
   ================================================= ====== ======= ======= ======= ============

The longer tails gave their noise back through their output resistance, which sits
across the sources beside Rdeg and raised gm Rdeg and code 7 with it, and the share
at a matched code 7 did not fall. The third design is the resistor-tail design of
attempt 2, whose shared trim device also fell out of saturation. The longer bleed
lowered its noise by 4 nArms, but its larger gate voltage took the bleed sink out of
saturation at ss_bcs and left the bleed 2 mV short at ff_hot_low. Not kept. The trim
devices of the second cut run at L 1 um, where they keep 60 mV at ss_bcs.