==============================================
CTLE noise share, second cut, attempt 1
==============================================

The budget is that of the architecture, section 11: the CTLE's share of the input
noise at ss and code 4 at most 130 nArms, behind the TIA follower with the extracted
TIA, and at most 1.2 pJ/bit at tt (about 2.5 mA, 2.06 mA at ss). The first cut gave
195.1 nArms and 3.463 mA. Code 7 must keep 11 dB at every corner and crossing, which
needs about 11.8 dB at ss, because ss_bcs lies 0.5 to 0.7 dB below it.

Change: gm Rdeg lowered, and the pair current moved from the bleed sources to the
loads. The noise of every current source is referred to the input through
(1 + gm Rdeg / 2) / gm, so a lower gm Rdeg lowers it, and a smaller Rdeg at unity gain
needs smaller loads, which carry more of the pair current at the same drop. The tails
and trim devices stay current sources, and the bank is scaled with Rdeg so that code 4
keeps its boost.

Each row ran ``tclsh bench/sim.tcl bench/ctle_ac.sp ss DIR`` and ``tclsh
bench/noise_split.tcl -corner ss -dir DIR -tia build/layout/tia_lane.spice`` on the
circuits of a1defe8 with the sizes below changed in spice/ctle.sp (schematic CTLE,
extracted TIA in the noise bench). Lengths are of the rppd bodies at 1 um (Rdeg) and
2.4 um (loads) wide, currents are in 50 uA units of the bias pin, and the bank's MIM
areas are scaled by the factor given.

.. table:: Lower gm Rdeg with MOSFET tails (ss)

   ==== ==== ===== ===== ==== ====== ====== ======= ======= ======= =====
   Rdeg load tails bleed bank code 4 code 7 DC gain share   lane    CTLE
   (um) (um) units units area (dB)   (dB)   (dB)    (nArms) (nArms) (mA)
   ==== ==== ===== ===== ==== ====== ====== ======= ======= ======= =====
   3.27 4.2  23    20    1    5.72   12.16  0.58    195.1   443.0   2.860
   1.6  2.9  14    5     2.0  5.91   9.82   0.17    122.4   427.5   1.877
   1.9  3.2  14    7     1.7  5.98   10.43  0.14    136.0   433.4   1.944
   2.29 3.6  15    9     1.42 5.97   11.00  0.18    152.2   438.0   2.002
   2.5  3.7  16    10    1.2  5.74   11.78  0.04    161.4   433.3   2.066
   ==== ==== ===== ===== ==== ====== ====== ======= ======= ======= =====

The first row is the first cut. In the last row branch 7 alone has 2.9 times its
first-cut area. The share falls fast with gm Rdeg, but so does code 7,
which lies close to its bound of 1 + gm Rdeg / 2 once the bank is large. At the code
7 that the crossings need (the last row) the share is 161 nArms, over both budgets of
the architecture. The lower current and the rebalanced split were kept in the
second cut, and the tails changed (attempt 3).
