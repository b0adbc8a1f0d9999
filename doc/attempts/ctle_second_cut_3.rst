==============================================
CTLE noise share, second cut, attempt 3
==============================================

The budget is that of attempt 1 (architecture, section 11): at most 130 nArms at ss
and code 4, at most 1.2 pJ/bit at tt, and 11 dB at code 7 at every corner and
crossing.

Change: resistor tails. An rppd from each source to vss (``xrtailp``, ``xrtailn``)
carries most of the pair current. For the differential signal the two resistors are
2 Rt across the sources, in parallel with Rdeg, so a resistor tail is part of the
degeneration and adds no noise beyond what that degeneration gives. The MOSFET tails
keep the part of the current that the bias sets, and the trim devices the rest. The
pair current is still set by the common-mode loop from the loads' vdd / R and the
bleed, so gm Rdeg follows the bias block's currents as before.

Runs as in attempt 1 (``bench/ctle_ac.sp`` and ``bench/noise_split.tcl`` at ss, on
the circuits of a1defe8 with the sizes changed, the noise bench's tail group holding
both kinds of tail), and ``tclsh bench/sim.tcl bench/tia_bw.sp ss DIR`` for the TIA's
bandwidth on the schematic TIA, which gave 1.154 GHz with the first cut. Rt is the
length of a 2.4 um wide rppd body.

.. table:: Resistor tails (ss)

   ==== ========= ==== ======= ====== ======= ======= ======= ===== =============
   Rt   MOS tails pair trim    code 7 DC gain share   lane    CTLE  TIA bandwidth
   (um) (units)   (um) (units) (dB)   (dB)    (nArms) (nArms) (mA)  (GHz)
   ==== ========= ==== ======= ====== ======= ======= ======= ===== =============
   3.9  0         160  13      12.06  -0.96   151.5   442.9   2.002 1.146
   3.3  0         160  13      11.79  -0.65   144.2   429.6   2.002 1.142
   2.9  0         160  13      11.26  0.41    137.0   400.3   1.993 1.133
   4.1  5         140  13      11.96  0.13    148.0   427.6   2.018 1.171
   3.45 4         140  13      11.95  0.13    144.0   425.4   2.030 1.169
   3.45 4         140  8       12.04  0.02    144.3   426.2   2.028 not run
   ==== ========= ==== ======= ====== ======= ======= ======= ===== =============

The first three rows kept the 160 um pair, and the TIA lost 0.7 to 1.8% of its
bandwidth, because the resistors hold the sources' common mode less firmly than
current sources and the TIA drives one side only. The extracted TIA has 0.7% of
margin, so the pair was narrowed to 140 um, which gave more than that back. The last
row is the second cut (commit be3932b), with the trim devices at L 1 um. The tails,
trim devices and degeneration together give 82 nArms against 113 nArms with MOSFET
tails at about the same code 7 (attempt 1, last row), but the bleed (77 nArms) and the loads (68 nArms) now lead, and the
share of 144.3 nArms misses 130. It meets the architecture's fallback of 150 nArms
at no more than the first cut's energy, and its energy at tt is within 1.2 pJ/bit
(datasheet, section 9). Kept.
