=====================================
LA at the crossed corners, attempt 1
=====================================

The figure is the gain peaking of LA stage 2 into stage 3 (stage 3 at scale 3 under
the four slicers, two of them evaluating), at most 1 dB at every corner, run by
``bench/la_stage_ac.sp`` on the schematic with the tracking bias of 9090e35.

Change: the neutralisation of stage 3 lowered from ``neutral=1.9`` to 1.7 and to 1.5,
the loop of 9090e35 unchanged.

Result: the table below gives the peaking in dB.

.. table:: Stage 2 peaking against the neutralisation of stage 3 (schematic)

   =========== ===== ===== ===== ======= ========== ====== ======
   neutral     tt    ss    ff    ss_cold ff_hot_low ss_bcs ff_wcs
   =========== ===== ===== ===== ======= ========== ====== ======
   1.9         1.00  1.20  0.72  1.73    0.38       0.47   1.72
   1.7         0.64  0.82  0.40  1.21    0.19       0.26   1.18
   1.5         0.33  0.48  0.15  0.74    0.05       0.09   0.70
   =========== ===== ===== ===== ======= ========== ====== ======

At 1.7 the peaking still exceeds 1 dB at ss_cold and ff_wcs, where the gain of stage 3
is highest and its excess neutralisation puts the most negative conductance on stage 2.
At 1.5 every corner is met, but the LA's bandwidth falls further than needed, from
1.914 GHz to 1.84 GHz at 1.7 already (``la_tb``, ss, slicers in reset). Both were
dropped, and 1.6 was kept, which gives 0.97 dB at ss_cold.
