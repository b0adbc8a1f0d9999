* ==============================================================================
* bias.sp  reference mirror for the lane's analog blocks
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
* output mirror
* ------------------------------------------------------------------------------

xmdiode     pbias   pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=1  $ 10 uA a unit at W/L 10, L 4u for output resistance
xmtia       ib_tia  pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ 5 units for 50 uA, vdsat 0.17 V fits the 0.34 V left at ss
xmctle      ib_ctle pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ as xmtia
xmla1       ib_la1  pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ as xmtia
xmla2       ib_la2  pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ as xmtia
xmla3       ib_la3  pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ as xmtia
xmtrim      ib_trim pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4 m=5  $ as xmtia

.ends bias
