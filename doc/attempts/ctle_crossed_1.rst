=======================================
CTLE code 7 at the crossings, attempt 1
=======================================

The budget is that of the architecture, section 4: CTLE boost at 1.25 GHz at most
0.5 dB at code 0 and at least 11 dB at code 7, at tt, ss, ff and the four crossings
of rufrx crossed corners, section 1. The CTLE AC bench measures it behind the TIA
follower, with every pin current from the bias block's tracking reference. On the
schematic the unchanged bank gave 10.87 dB at code 7 at ss_bcs and 10.78 dB at
ff_hot_low, and 0.505 dB at code 0 at ss_cold.

Change: branch 7 of the bank (``xc7p``, ``xc7n`` and ``xs7``) was resized. The
branch is on at code 7 only, so codes 1 to 6, the noise at code 4 and the operating
point do not move. Its off switch, however, hangs its junctions on the pair's
sources at every lower code, and code 0 rises by about 0.004 dB for each micron of
switch width.

The table below gives each size at the corners that bound it, from
``tclsh bench/sim.tcl bench/ctle_ac.sp CORNER FOLDER`` with the sizes in a copy of
the CTLE in the run folder, schematic, on the work tree of 2aff970. The three rows
with scaled switches ran on an earlier form of the bench, whose reference was a
ninth TIA with bare outputs. They are converted by adding the difference between
code 0 at its pins and code 0 against that TIA, both from the same run.

.. table:: Branch 7 sizes (schematic, dB)

   ======== ============= ======= ====== ====== ========== =========
   MIM side switch        code 0  code 0 code 7 code 7     verdict
   (um)     (um, fingers) ss_cold ss_bcs ss_bcs ff_hot_low
   ======== ============= ======= ====== ====== ========== =========
   29       25.4, 4       0.505   0.437  10.87  10.78      unchanged
   35.5     38, 6         not run 0.477  11.57  11.50      dropped
   41       50.8, 8       not run 0.520  12.03  not run    dropped
   45.8     63.5, 10      not run 0.563  12.35  not run    dropped
   35.5     12.7, 2       0.443   0.387  11.09  not run    dropped
   41       12.7, 2       0.439   0.382  11.28  11.25      dropped
   41       19, 3         0.476   0.411  11.61  11.58      dropped
   41       16, 3         0.460   0.398  11.48  11.45      kept
   ======== ============= ======= ====== ====== ========== =========

A switch scaled with its MIMs keeps the branch corner near 10 GHz, but code 0 then
exceeds 0.5 dB at ss_bcs from twice the area on. At 1.5 times the area code 0 at
ss_bcs is already 0.04 dB above the unchanged bank, and ss_cold lies 0.07 dB above
ss_bcs, so that size was dropped without a run at ss_cold. With a narrow switch the
larger MIMs set the boost. The 35.5 um MIMs left 0.09 dB at ss_bcs, and the 19 um
switch left 0.024 dB at code 0. The 12.7 um and 16 um switches both meet, with
0.06 and 0.04 dB left at code 0 and 0.25 and 0.45 dB at code 7, and 16 um was kept
for the larger margin on the row that the crossings miss.
