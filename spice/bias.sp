* ==============================================================================
* bias.sp  reference mirror and passive-tracking currents
* ==============================================================================

.subckt bias iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd vss

* ------------------------------------------------------------------------------
* reference sink
* ------------------------------------------------------------------------------

* The NMOS models lose about 2% of current per 100 mV of drain even at L 4u,
* so the 5:1 mirror is cascoded to hold nmir on nref. The ratio keeps the
* internal branch at 10 uA.

xmreference nref  nref vss  vss sg13_lv_nmos w=10u l=4u ng=2 m=5  $ 10 uA a unit at W/L 2.5, vgs near 0.35 V
xmmirror    nmir  nref vss  vss sg13_lv_nmos w=10u l=4u ng=2 m=1  $ one unit of five, 10 uA to the PMOS diode
xmcasref    iref  iref nref vss sg13_lv_nmos w=20u l=2u ng=2 m=5  $ W/L 10 for a low vgs (0.29 V), iref near 0.64 V
xmcascode   pbias iref nmir vss sg13_lv_nmos w=20u l=2u ng=2 m=1  $ needs pbias above nref plus 0.12 V

* ------------------------------------------------------------------------------
* fixed outputs
* ------------------------------------------------------------------------------

* The TIA's currents set its follower levels and the sink loop's base, which
* do not scale with a resistor, so the TIA keeps a copy of iref.
xmdiode     pbias   pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=1  $ 10 uA a unit at W/L 10, L 4u for output resistance
xmtia       ib_tia  pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ 5 units for 50 uA, vdsat 0.17 V fits the 0.34 V left at ss

* ------------------------------------------------------------------------------
* tracking reference
* ------------------------------------------------------------------------------

* The CTLE and LA hold their output common mode at a fixed fraction of vdd
* across rppd loads, so their load currents go as vdd / R. Their pins get
* vdd / 4 forced across an rppd, which makes the loops carry only mismatch,
* holds gm Rdeg of the CTLE closer and makes the trim unit follow the first
* LA stage. The figure is 50 uA at ss, where the locked rows are tightest.

* vdd / 4 by a ratio of lengths
xrdivtop    vdd   vref  vss rhigh w=0.5u l=120u b=0                $ 330 kOhm, 2.6 uA
xrdivbot    vref  vss   vss rhigh w=0.5u l=40u  b=0                $ 110 kOhm
xcref       vref  vss   cap_cmim w=12u l=12u                       $ 0.22 pF, 9 MHz with the divider

* 10 uA PMOS-input OTA, inputs at 0.29 to 0.32 V
xmotatail   otail pbias vdd   vdd sg13_lv_pmos w=40u l=4u ng=4 m=1  $ one unit, 10 uA
xmotasense  omir  vsense otail vdd sg13_lv_pmos w=10u l=1u ng=2     $ weak inversion, vsg near the threshold
xmotaref    ptrack vref otail vdd sg13_lv_pmos w=10u l=1u ng=2
xmotamir    omir  omir  vss   vss sg13_lv_nmos w=6u  l=8u ng=1      $ long for gain, W/L 0.75 keeps ptrack 0.11 V in saturation at ss_bcs
xmotaout    ptrack omir vss   vss sg13_lv_nmos w=6u  l=8u ng=1

* The loop-gain bench injects in series here. It is a short in the lane.
vloop       vsense vtrack dc 0

* The OTA output is the gate line of every tracking copy. Its gate load sets
* the dominant pole, and the capacitor holds vsg against supply ripple.
xmpass      vtrack ptrack vdd vdd sg13_lv_pmos w=8u  l=4u ng=1 m=2  $ 10 uA a unit at W/L 2, gate 0.36 to 0.60 V in the OTA's range
xrtrack     vtrack vss   vss rppd w=1u l=49.5u b=0                   $ 14.2 kOhm at ss
xcpass      vdd   ptrack cap_cmim w=16u l=16u                      $ 0.39 pF

xmctle      ib_ctle ptrack vdd vdd sg13_lv_pmos w=8u  l=4u ng=1 m=5  $ 50 uA at ss
xmla1       ib_la1  ptrack vdd vdd sg13_lv_pmos w=8u  l=4u ng=1 m=5
xmla2       ib_la2  ptrack vdd vdd sg13_lv_pmos w=8u  l=4u ng=1 m=5
xmla3       ib_la3  ptrack vdd vdd sg13_lv_pmos w=8u  l=4u ng=1 m=5
xmtrim      ib_trim ptrack vdd vdd sg13_lv_pmos w=8u  l=4u ng=1 m=5

.ends bias
