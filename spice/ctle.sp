* ==============================================================================
* ctle.sp  degenerated, cascoded CTLE with switched MIM boost
* ==============================================================================

.subckt ctle inp inn outp outn boost0 boost1 boost2 vdd vss ibias

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* 50 uA at 5 uA/um, vgs 0.36 to 0.41 V over corners, inside the bias pin window
xmbias      ibias ibias vss    vss sg13_lv_nmos w=10u   l=0.5u ng=2

* 14 x 50 uA, 0.65 mA a side outside the loop. Kept narrow because its drain
* junction adds boost at code 0. At ss with the inputs at 0.75 V it keeps
* 28 mV of saturation margin, and the trim devices keep 15 mV.
xmtailp     sp    ibias vss    vss sg13_lv_nmos w=140u  l=0.5u ng=28
xmtailn     sn    ibias vss    vss sg13_lv_nmos w=140u  l=0.5u ng=28

* 50 uA into the bleed diode
xmbleedsink pbias ibias vss    vss sg13_lv_nmos w=10u   l=0.5u ng=2

* ------------------------------------------------------------------------------
* pair, cascodes and loads
* ------------------------------------------------------------------------------

* 1.1 mA a side at gm/Id 14, gm 16 mS, 1 + gm Rs / 2 = 8.3 bounds the boost
xmpairp     dn    inp   sp     vss sg13_lv_nmos w=160u  l=0.13u ng=32
xmpairn     dp    inn   sn     vss sg13_lv_nmos w=160u  l=0.13u ng=32

* Gates at vdd. L = 0.2 um lowers the threshold and lifts the drains of the
* pair, which keeps 80 mV of margin at ss with the inputs at 0.9 V. The
* cascodes also keep the Miller load of the pair off the TIA.
xmcasp      outn  vdd   dn     vss sg13_lv_nmos w=50u   l=0.2u  ng=10
xmcasn      outp  vdd   dp     vss sg13_lv_nmos w=50u   l=0.2u  ng=10

* Half of the pair current is fed in at the cascode sources, so the loads
* carry the other half and can be twice as large for the same drop. Behind
* the cascodes the bleed has 0.55 V to work in, which allows gm/Id of 4 for
* low noise, and its drain junction stays off the output. 11 x 50 uA from
* the bias pin, so it tracks the tails.
xmbleedp    dn    pbias vdd    vdd sg13_lv_pmos w=35.2u l=0.5u ng=11
xmbleedn    dp    pbias vdd    vdd sg13_lv_pmos w=35.2u l=0.5u ng=11
xmbleeddiode pbias pbias vdd   vdd sg13_lv_pmos w=3.2u  l=0.5u ng=1

* 480 Ohm, 0.28 V at 0.57 mA puts the outputs at 0.77 vdd
xrloadp     vdd   outp  vss    rppd w=2.4u l=4.2u b=0
xrloadn     vdd   outn  vss    rppd w=2.4u l=4.2u b=0

* 910 Ohm, near twice the load for unity gain at low frequency
xrdeg       sp    sn    vss    rppd w=1u   l=3.27u b=0

* route to the LA, the cascodes and the bank
cwoutp      outp  vss   10f
cwoutn      outn  vss   10f
cwdp        dp    vss   5f
cwdn        dn    vss   5f
cwsp        sp    vss   10f
cwsn        sn    vss   10f

* ------------------------------------------------------------------------------
* boost bank
* ------------------------------------------------------------------------------

* Each bit is two MIMs in series with one switch between them, whose ends
* are held at vss by 59 kOhm rhigh pull-downs. At the differential null one
* switch does the work of two switches to vss at a quarter of their width.
* The weights are 1 : 1.64 : 2.93 rather than binary, because the boost
* saturates with capacitance and would put code 4 near the top of the span.
* Switch widths keep every branch corner (Ron with its MIMs) near 10 GHz.

* 228 fF across the sources, Ron 70 Ohm
xc0p        sp    a0    cap_cmim w=17.4u l=17.4u
xc0n        sn    b0    cap_cmim w=17.4u l=17.4u
xs0         a0    boost0 b0    vss sg13_lv_nmos w=9.2u  l=0.13u ng=2
xrbias0a    a0    vss   vss    rhigh w=0.5u l=18u b=0
xrbias0b    b0    vss   vss    rhigh w=0.5u l=18u b=0

* 375 fF across the sources, Ron 40 Ohm
xc1p        sp    a1    cap_cmim w=22.3u l=22.3u
xc1n        sn    b1    cap_cmim w=22.3u l=22.3u
xs1         a1    boost1 b1    vss sg13_lv_nmos w=15.4u l=0.13u ng=2
xrbias1a    a1    vss   vss    rhigh w=0.5u l=18u b=0
xrbias1b    b1    vss   vss    rhigh w=0.5u l=18u b=0

* 668 fF across the sources, Ron 23 Ohm
xc2p        sp    a2    cap_cmim w=29.8u l=29.8u
xc2n        sn    b2    cap_cmim w=29.8u l=29.8u
xs2         a2    boost2 b2    vss sg13_lv_nmos w=27.6u l=0.13u ng=4
xrbias2a    a2    vss   vss    rhigh w=0.5u l=18u b=0
xrbias2b    b2    vss   vss    rhigh w=0.5u l=18u b=0

* ------------------------------------------------------------------------------
* common-mode loop
* ------------------------------------------------------------------------------

* The load resistors spread by 11 % over the corners, while the window for
* the output common mode is 0.85 to 1.0 V. The output common mode is sensed
* and held at 0.77 vdd by trimming part of the tail current.

* 47 kOhm each, 1 % of the load
xrsensep    outp  cm    vss    rhigh w=0.5u l=14.5u b=0
xrsensen    outn  cm    vss    rhigh w=0.5u l=14.5u b=0

* 10 : 3 parallel units of one size give 10/13 vdd from a ratio, 17 uA
xrreftop    vdd   ref   vss    rhigh w=0.5u l=50u b=0 m=10
xrrefbot    ref   vss   vss    rhigh w=0.5u l=50u b=0 m=3

* 25 uA OTA. Its loads are wide for a low vsg, because the inputs sit at
* 0.77 vdd and their drains must stay 0.2 V above the tail node at ss.
xmotatail   otail ibias vss    vss sg13_lv_nmos w=5u    l=0.5u ng=1
xmotaref    omir  ref   otail  vss sg13_lv_nmos w=8u    l=0.5u ng=2
xmotasense  ctrl  cm    otail  vss sg13_lv_nmos w=8u    l=0.5u ng=2
xmotamir    omir  omir  vdd    vdd sg13_lv_pmos w=24u   l=0.5u ng=4
xmotaout    ctrl  omir  vdd    vdd sg13_lv_pmos w=24u   l=0.5u ng=4

* The OTA drives a PMOS gate and a diode rather than the trim devices, so
* that its output sits mid-rail and the trim devices get a low vdsat. The
* PMOS is wide enough that its gate settles within 20 mV of the mirror node,
* which keeps the systematic offset of the loop near 1 mV.
* 13 x the diode in the trim devices
xmcmsource  cmd   ctrl  vdd    vdd sg13_lv_pmos w=48u   l=0.5u ng=8
xmcmdiode   cmd   cmd   vss    vss sg13_lv_nmos w=5u    l=0.5u ng=1
xmcmp       sp    cmd   vss    vss sg13_lv_nmos w=65u   l=0.5u ng=13
xmcmn       sn    cmd   vss    vss sg13_lv_nmos w=65u   l=0.5u ng=13

* 2.4 pF, dominant pole of the loop. The larger loads raise the loop gain,
* and 0.8 pF rang for 45 ns at ff.
xccomp      ctrl  vdd   cap_cmim w=40u l=40u

.ends ctle
