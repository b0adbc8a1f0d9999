* ==============================================================================
* ctle.sp  source-degenerated CTLE with switched MIM boost
* ==============================================================================

.subckt ctle inp inn outp outn boost0 boost1 boost2 vdd vss ibias

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* 50 uA at 5 uA/um, vgs 0.36 to 0.41 V over corners, inside the bias pin window
xmbias      ibias ibias vss    vss sg13_lv_nmos w=10u  l=0.5u ng=2

* 11 x 50 uA, 0.51 mA a side outside the loop. Kept narrow because its drain
* junction adds boost at code 0, it still has 40 mV of saturation margin at
* ss with the inputs at 0.75 V.
xmtailp     sp    ibias vss    vss sg13_lv_nmos w=110u l=0.5u ng=22
xmtailn     sn    ibias vss    vss sg13_lv_nmos w=110u l=0.5u ng=22

* ------------------------------------------------------------------------------
* pair, loads and degeneration
* ------------------------------------------------------------------------------

* 0.94 mA a side at gm/Id 13.6, gm 12.8 mS, gm x 290 Ohm = 3.7 at high frequency
xmpairp     outn  inp   sp     vss sg13_lv_nmos w=120u l=0.13u ng=24
xmpairn     outp  inn   sn     vss sg13_lv_nmos w=120u l=0.13u ng=24

* 290 Ohm, 0.28 V at 0.94 mA puts the outputs at 0.77 vdd
xrloadp     vdd   outp  vss    rppd w=4u l=4.2u b=0
xrloadn     vdd   outn  vss    rppd w=4u l=4.2u b=0

* 1.1 kOhm, 1 + gm Rs / 2 = 8 puts the low-frequency gain near -6 dB
xrdeg       sp    sn    vss    rppd w=1u l=4u b=0

* route to the LA and to the bank
cwoutp      outp  vss   10f
cwoutn      outn  vss   10f
cwsp        sp    vss   10f
cwsn        sn    vss   10f

* ------------------------------------------------------------------------------
* boost bank
* ------------------------------------------------------------------------------

* Each bit is two MIMs in series with one switch between them, whose ends
* are held at vss by 59 kOhm rhigh pull-downs. At the differential null one
* switch does the work of two switches to vss at a quarter of their width.
* The weights are 1 : 1.65 : 2.94 rather than binary, because the boost
* saturates with capacitance and would put code 4 near the top of the span.
* Switch widths keep every branch corner (Ron with its MIMs) near 10 GHz.

* 147 fF across the sources, Ron 107 Ohm
xc0p        sp    a0    cap_cmim w=14u l=14u
xc0n        sn    b0    cap_cmim w=14u l=14u
xs0         a0    boost0 b0    vss sg13_lv_nmos w=6u   l=0.13u ng=2
xrbias0a    a0    vss   vss    rhigh w=0.5u l=18u b=0
xrbias0b    b0    vss   vss    rhigh w=0.5u l=18u b=0

* 243 fF across the sources, Ron 62 Ohm
xc1p        sp    a1    cap_cmim w=18u l=18u
xc1n        sn    b1    cap_cmim w=18u l=18u
xs1         a1    boost1 b1    vss sg13_lv_nmos w=10u  l=0.13u ng=2
xrbias1a    a1    vss   vss    rhigh w=0.5u l=18u b=0
xrbias1b    b1    vss   vss    rhigh w=0.5u l=18u b=0

* 432 fF across the sources, Ron 35 Ohm
xc2p        sp    a2    cap_cmim w=24u l=24u
xc2n        sn    b2    cap_cmim w=24u l=24u
xs2         a2    boost2 b2    vss sg13_lv_nmos w=18u  l=0.13u ng=4
xrbias2a    a2    vss   vss    rhigh w=0.5u l=18u b=0
xrbias2b    b2    vss   vss    rhigh w=0.5u l=18u b=0

* ------------------------------------------------------------------------------
* common-mode loop
* ------------------------------------------------------------------------------

* The load resistors spread by 11 % over the corners, while the window for
* the output common mode is 0.85 to 1.0 V. The output common mode is sensed
* and held at 0.77 vdd by trimming part of the tail current.

* 47 kOhm each, under 1 % of the load
xrsensep    outp  cm    vss    rhigh w=0.5u l=14.5u b=0
xrsensen    outn  cm    vss    rhigh w=0.5u l=14.5u b=0

* 10 : 3 parallel units of one size give 10/13 vdd from a ratio, 17 uA
xrreftop    vdd   ref   vss    rhigh w=0.5u l=50u b=0 m=10
xrrefbot    ref   vss   vss    rhigh w=0.5u l=50u b=0 m=3

* 25 uA OTA, wide loads so its pair stays saturated at ss
xmotatail   otail ibias vss    vss sg13_lv_nmos w=5u   l=0.5u ng=1
xmotaref    omir  ref   otail  vss sg13_lv_nmos w=8u   l=0.5u ng=2
xmotasense  ctrl  cm    otail  vss sg13_lv_nmos w=8u   l=0.5u ng=2
xmotamir    omir  omir  vdd    vdd sg13_lv_pmos w=8u   l=0.5u ng=2
xmotaout    ctrl  omir  vdd    vdd sg13_lv_pmos w=8u   l=0.5u ng=2

* The OTA drives a PMOS gate and a diode rather than the trim devices, so
* that its output sits mid-rail and the trim devices get a low vdsat.
* 34 to 61 uA over corners, 10 x in the trim devices
xmcmsource  cmd   ctrl  vdd    vdd sg13_lv_pmos w=16u  l=0.5u ng=4
xmcmdiode   cmd   cmd   vss    vss sg13_lv_nmos w=5u   l=0.5u ng=1
xmcmp       sp    cmd   vss    vss sg13_lv_nmos w=50u  l=0.5u ng=10
xmcmn       sn    cmd   vss    vss sg13_lv_nmos w=50u  l=0.5u ng=10

* 0.8 pF, dominant pole of the loop, settles in under 10 ns at every corner
xccomp      ctrl  vdd   cap_cmim w=23u l=23u

.ends ctle
