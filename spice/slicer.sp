* ==============================================================================
* slicer.sp  StrongARM slicer with SR latch
* ==============================================================================

.subckt slicer inp inn clk q qb vdd vss

* ------------------------------------------------------------------------------
* clock buffer
* ------------------------------------------------------------------------------

* Both stages are skewed for the rising edge, which starts the decision. The
* falling edge starts the precharge and only has to finish within 0.8 ns.
* trips low on the 83 ps pin ramp into 16u of stage 2 gates
xsbufn1  clkb clk  vss  vss sg13_lv_nmos w=3u   l=0.13u ng=2
xsbufp1  clkb clk  vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=2
* about 30 fF on clki from the tail and precharge gates, 19 ps rise
xsbufn2  clki clkb vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2
xsbufp2  clki clkb vdd  vdd sg13_lv_pmos w=12u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* Kept narrow so the tail node stays up while the pair integrates. The
* pair's overdrive sets how much the latch's mismatch is divided by, and at
* ff_hot_low the 8u tail let it reach 0.5 V. Triode once clki is high.
xstail   tail clki vss  vss sg13_lv_nmos w=5u   l=0.13u ng=2

* WL 7.5 um2, 2.0 mV sigma of the pair VT difference at 3.9 mV um a device
xsinp    midp inp  tail vss sg13_lv_nmos w=30u  l=0.25u ng=12
xsinn    midn inn  tail vss sg13_lv_nmos w=30u  l=0.25u ng=12

* Referred to the input through a mid-node gain of about 1.8, so this pair
* needs WL 4 um2 for 1.6 mV. L 0.25u keeps the 2 nm length sigma from moving
* VT much.
xslatnp  latp latn midp vss sg13_lv_nmos w=16u  l=0.25u ng=8
xslatnn  latn latp midn vss sg13_lv_nmos w=16u  l=0.25u ng=8
* 89 fF and 2.3 mS a side at the trip point, tau 40 ps (tt), 0.8 mV of offset
xslatpp  latp latn vdd  vdd sg13_lv_pmos w=6u   l=0.18u ng=4
xslatpn  latn latp vdd  vdd sg13_lv_pmos w=6u   l=0.18u ng=4

* ------------------------------------------------------------------------------
* precharge
* ------------------------------------------------------------------------------

* The mid nodes also recharge the tail to about 0.6 V through the input pair.
* Weaker devices leave part of the last decision on the nodes at ss, which
* shows up as hysteresis. Their channel charge lands on the latch at turn-off,
* so they are no wider than that needs.
xsprelp  latp clki vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=2
xspreln  latn clki vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=2
xspremp  midp clki vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=2
xspremn  midn clki vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* A NAND latch lets q fall only once the winning latch node has climbed back
* from its common-mode dip, about 120 ps after a rising q (ss). Each output
* therefore gets a pull-down from an inverter of the other latch node, and
* the keepers are gated off while either driver acts.

* Skewed low so the dip of both latch nodes (0.46 V at ss) never trips them
xsinvpp  setd latp vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsinvpn  setd latp vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsinvnp  rstd latn vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsinvnn  rstd latn vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* drivers, the pull-down wins over the half-on pull-up of the winning side
xsnandp1 q      latp vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xsdrvn1  q      rstd vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2
xsnandp3 qb     latn vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xsdrvn3  qb     setd vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2

* keepers
* The latch node drives the bottom NMOS, whose channel is formed in either
* state of q, so its load does not depend on the last decision. That device
* is kept small because its gate length sigma unbalances the latch load.
xsnandp2 q      qb   keepq  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xskeepp1 keepq  rstd vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnandn1 q      qb   setm   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnandn2 setm   latp vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1

xsnandp4 qb     q    keepqb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xskeepp3 keepqb setd vdd    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsnandn3 qb     q    rstm   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnandn4 rstm   latn vss    vss sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends slicer
