* ==============================================================================
* bondwire.sp  three coupled bond wires, generated
* ==============================================================================
*
* Written by python3 -m rufrx.bondwire; edit the generator, not this file.
* gold, 1.00 mm long, 25 um diameter, 100 um pitch, 2 sections a wire
* self 0.865 nH, mutual 0.419 nH (adjacent) and 0.299 nH (outer pair), wire to wire 13.48 fF
* The outer pair's capacitance is left out because the victim wire screens it.

.subckt bondwire a1 a2 v1 v2 b1 b2
ra0 a1 a_1 2.4854e-02
la0 a_1 a_2 4.3252e-10
ra1 a_2 a_3 2.4854e-02
la1 a_3 a2 4.3252e-10
rv0 v1 v_1 2.4854e-02
lv0 v_1 v_2 4.3252e-10
rv1 v_2 v_3 2.4854e-02
lv1 v_3 v2 4.3252e-10
rb0 b1 b_1 2.4854e-02
lb0 b_1 b_2 4.3252e-10
rb1 b_2 b_3 2.4854e-02
lb1 b_3 b2 4.3252e-10
kav0 la0 lv0 0.48397
kvb0 lv0 lb0 0.48397
kab0 la0 lb0 0.34510
kav1 la1 lv1 0.48397
kvb1 lv1 lb1 0.48397
kab1 la1 lb1 0.34510
cav0 a1 v1 3.3701e-15
cvb0 v1 b1 3.3701e-15
cav1 a_2 v_2 6.7403e-15
cvb1 v_2 b_2 6.7403e-15
cav2 a2 v2 3.3701e-15
cvb2 v2 b2 3.3701e-15
.ends bondwire
