=====================================
LA at the crossed corners, attempt 3
=====================================

The figure is the least saturation margin of the LA's devices, at least 50 mV and
preferably 60 mV at every corner, from the LA's operating point in ``bench/la_tb.sp``
(schematic, tracking bias of 9090e35).

Change: with the PMOS-input loop amplifier at 0.27 vdd, the tail devices widened one
step at a time, the bias diode and the fixed tail device together so that their ratio
holds. The table below gives the least margin of the tail-node devices and of the
PMOS tail at ss_bcs, where both are lowest.

.. table:: Tail-node margins at ss_bcs (schematic, mV)

   ============================================== ========== ========= =========
   widths                                          ``xmtail`` ``xmcm``  PMOS tail
   ============================================== ========== ========= =========
   9090e35 (40 um, 40 um, NMOS-input amplifier)    37.6       49.2      44.0
   ``xmtail`` 80 um, ``xmcm`` 60 um, tail 8 um     45.8       41.5      10.8
   ``xmtail`` 120 um, ``xmcm`` 80 um, tail 24 um   58.1       50.6      107.2
   ``xmtail`` 120 um, ``xmcm`` 100 um, tail 24 um  64.0       61.9      105.7
   ============================================== ========== ========= =========

The first two steps were dropped. The tail node of stages 2 and 3 sits at 0.21 V at
ss_bcs, because their inputs are at 0.86 V and the pair needs 0.65 V there, so the
devices under it must keep vdsat near 0.15 V. Doubling a width gains only about
25 mV in moderate inversion, and a wider loop device draws more current once the
output common mode drops a few millivolts. The last step was kept, with the PMOS tail
widened again to 48 um.
