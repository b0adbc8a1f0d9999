* ==============================================================================
* ctle.sp  degenerated, cascoded CTLE with switched MIM boost
* ==============================================================================

.subckt ctle inp inn outp outn boost0 boost1 boost2 vdd vss ibias

* ------------------------------------------------------------------------------
* budget
* ------------------------------------------------------------------------------

* Noise share at ss and code 4 behind the TIA follower, from the noise split
* with the extracted TIA, and supply current at tt (1.2 V, 2.5 Gb/s).
*
*   figure                     budget   first cut   this circuit
*   noise share at ss (nArms)  130      195.1       144.3
*   current at tt (mA)         2.5      3.463       2.424
*   energy at tt (pJ/bit)      1.2      1.662       1.163
*
*   group at ss (nArms)        bleed 76.8, tails 69.2, loads 68.3,
*                              pair 47.3, trim 34.4, degeneration 28.0

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* 50 uA at 5 uA/um, vgs 0.36 to 0.41 V over corners, inside the bias pin window
xmbias      ibias ibias vss    vss sg13_lv_nmos w=10u   l=0.5u ng=2

* 4 x 50 uA a side. A source's noise current reaches the output whole, so
* the tails carry only the part of the pair current that the bias must set.
xmtailp     sp    ibias vss    vss sg13_lv_nmos w=40u   l=0.5u ng=8
xmtailn     sn    ibias vss    vss sg13_lv_nmos w=40u   l=0.5u ng=8

* 440 Ohm at ss, 0.66 mA a side from the 0.29 V at the sources. A resistor
* tail is also degeneration, 2 Rt across the sources for the differential
* signal, and its noise is that of the degeneration it gives, so most of the
* pair current comes this way. Its share moves with the sources' level over
* the corners, and the trim devices take up 12 % of the pair current at ss
* and 20 % at ss_cold.
xrtailp     sp    vss   vss    rppd w=2.4u l=3.45u b=0
xrtailn     sn    vss   vss    rppd w=2.4u l=3.45u b=0

* 50 uA into the bleed diode
xmbleedsink pbias ibias vss    vss sg13_lv_nmos w=10u   l=0.5u ng=2

* ------------------------------------------------------------------------------
* pair, cascodes and loads
* ------------------------------------------------------------------------------

* 0.96 mA a side at ss, 1 + gm Rdeg / 2 bounds the boost. The resistor tails
* hold the sources' common mode less firmly than current sources, which
* costs the TIA bandwidth through the gates, so the pair is narrower than the
* first cut's 160 um and its 8 fF less gate load gives that back.
xmpairp     dn    inp   sp     vss sg13_lv_nmos w=140u  l=0.13u ng=28
xmpairn     dp    inn   sn     vss sg13_lv_nmos w=140u  l=0.13u ng=28

* Gates at vdd, so a cascode keeps out - vdd + vth of margin at any current.
* At 0.18 um its threshold is higher than at 0.2 um, which holds 57 mV at
* ff_hot_low where 0.2 um left 32 mV, and the pair still keeps 111 mV at ss.
* The cascodes also keep the Miller load of the pair off the TIA.
xmcasp      outn  vdd   dn     vss sg13_lv_nmos w=50u   l=0.18u ng=10
xmcasn      outp  vdd   dp     vss sg13_lv_nmos w=50u   l=0.18u ng=10

* Part of the pair current is fed in at the cascode sources, so the loads
* can be larger than the pair current allows for the same drop. Behind the
* cascodes the bleed has 0.55 V to work in, which allows gm/Id of 4 for low
* noise, and its drain junction stays off the output. 10 x 50 uA from the
* bias pin. Its noise reaches the output whole, so it carries only what
* unity gain leaves over once the loads take 0.21 vdd.
xmbleedp    dn    pbias vdd    vdd sg13_lv_pmos w=32u   l=0.5u ng=10
xmbleedn    dp    pbias vdd    vdd sg13_lv_pmos w=32u   l=0.5u ng=10
xmbleeddiode pbias pbias vdd   vdd sg13_lv_pmos w=3.2u  l=0.5u ng=1

* 490 Ohm at ss, 0.25 V at 0.51 mA puts the outputs at 0.78 vdd. With
* unity gain the loads' noise referred to the input goes as Rdeg, so Rdeg
* is no larger than code 7 needs.
xrloadp     vdd   outp  vss    rppd w=2.4u l=3.85u b=0
xrloadn     vdd   outn  vss    rppd w=2.4u l=3.85u b=0

* 3.2 kOhm at ss, about 650 Ohm across the sources with 2 Rt beside it, for
* unity gain at low frequency and 12 dB at code 7 at ss
xrdeg       sp    sn    vss    rppd w=1u   l=10.6u b=0

* route to the LA, the cascodes and the bank
cwoutp      outp  vss   10f
cwoutn      outn  vss   10f
cwdp        dp    vss   5f
cwdn        dn    vss   5f
cwsp        sp    vss   10f
cwsn        sn    vss   10f

* ------------------------------------------------------------------------------
* boost decoder
* ------------------------------------------------------------------------------

* The code is static, so every gate uses unit devices, 0.5 um NMOS and
* 1 um PMOS, and the series stacks are not widened. Branch t_k is on when
* the code is at least k.

* inverted code
xsinv0n     nb0   boost0 vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsinv0p     nb0   boost0 vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xsinv1n     nb1   boost1 vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsinv1p     nb1   boost1 vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xsinv2n     nb2   boost2 vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsinv2p     nb2   boost2 vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t1, NAND3 of the inverted code
xst1n0      t1    nb0   t1m0   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst1n1      t1m0  nb1   t1m1   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst1n2      t1m1  nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst1p0      t1    nb0   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst1p1      t1    nb1   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst1p2      t1    nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t2, NAND2
xst2n1      t2    nb1   t2m    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst2n2      t2m   nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst2p1      t2    nb1   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst2p2      t2    nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t3, NAND2 of nb2 and NAND2 of boost0 and boost1
xsb01n0     b01   boost0 b01m  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsb01n1     b01m  boost1 vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsb01p0     b01   boost0 vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xsb01p1     b01   boost1 vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst3n0      t3    b01   t3m    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst3n2      t3m   nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst3p0      t3    b01   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst3p2      t3    nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t4, buffered boost2
xst4n       t4    nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst4p       t4    nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t5, NOR2 of nb2 and NOR2 of boost0 and boost1
xsn01n0     n01   boost0 vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsn01n1     n01   boost1 vss   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xsn01p0     n01   boost0 n01m  vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xsn01p1     n01m  boost1 vdd   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst5n0      t5    n01   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst5n2      t5    nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst5p0      t5    n01   t5m    vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst5p2      t5m   nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t6, NOR2
xst6n1      t6    nb1   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst6n2      t6    nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst6p1      t6    nb1   t6m    vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst6p2      t6m   nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* t7, NOR3
xst7n0      t7    nb0   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst7n1      t7    nb1   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst7n2      t7    nb2   vss    vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xst7p0      t7    nb0   t7m0   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst7p1      t7m0  nb1   t7m1   vdd sg13_lv_pmos w=1u    l=0.13u ng=1
xst7p2      t7m1  nb2   vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* boost bank
* ------------------------------------------------------------------------------

* Each branch is two MIMs in series with one switch between them, whose ends
* are held at vss by 59 kOhm rhigh pull-downs. At the differential null one
* switch does the work of two switches to vss at a quarter of their width.
* The boost saturates with capacitance, so a binary bank cannot put code 4
* near the middle of the span in dB and keep code 7 high. The bank is
* thermometer coded instead, and each branch adds the capacitance for 1.2 to
* 2.6 dB more at ss, measured behind the TIA. Switch widths keep every branch
* corner (Ron with its MIMs) near 10 GHz but the last.

* 69 fF across the sources, Ron 230 Ohm
xc1p        sp    a1    cap_cmim w=9.6u  l=9.6u
xc1n        sn    b1    cap_cmim w=9.6u  l=9.6u
xs1         a1    t1    b1     vss sg13_lv_nmos w=2.8u  l=0.13u ng=1
xrbias1a    a1    vss   vss    rhigh w=0.5u l=18u b=0
xrbias1b    b1    vss   vss    rhigh w=0.5u l=18u b=0

* 75 fF, 144 fF in all, Ron 210 Ohm
xc2p        sp    a2    cap_cmim w=10u   l=10u
xc2n        sn    b2    cap_cmim w=10u   l=10u
xs2         a2    t2    b2     vss sg13_lv_nmos w=3.1u  l=0.13u ng=1
xrbias2a    a2    vss   vss    rhigh w=0.5u l=18u b=0
xrbias2b    b2    vss   vss    rhigh w=0.5u l=18u b=0

* 84 fF, 228 fF in all, Ron 185 Ohm
xc3p        sp    a3    cap_cmim w=10.6u l=10.6u
xc3n        sn    b3    cap_cmim w=10.6u l=10.6u
xs3         a3    t3    b3     vss sg13_lv_nmos w=3.5u  l=0.13u ng=1
xrbias3a    a3    vss   vss    rhigh w=0.5u l=18u b=0
xrbias3b    b3    vss   vss    rhigh w=0.5u l=18u b=0

* 89 fF, 317 fF in all, Ron 180 Ohm
xc4p        sp    a4    cap_cmim w=10.9u l=10.9u
xc4n        sn    b4    cap_cmim w=10.9u l=10.9u
xs4         a4    t4    b4     vss sg13_lv_nmos w=3.6u  l=0.13u ng=1
xrbias4a    a4    vss   vss    rhigh w=0.5u l=18u b=0
xrbias4b    b4    vss   vss    rhigh w=0.5u l=18u b=0

* 141 fF, 458 fF in all, Ron 115 Ohm. Code 5 sits a little below an even
* step, at the boost where the front-end eye at tt is both tall and wide.
xc5p        sp    a5    cap_cmim w=13.7u l=13.7u
xc5n        sn    b5    cap_cmim w=13.7u l=13.7u
xs5         a5    t5    b5     vss sg13_lv_nmos w=5.7u  l=0.13u ng=2
xrbias5a    a5    vss   vss    rhigh w=0.5u l=18u b=0
xrbias5b    b5    vss   vss    rhigh w=0.5u l=18u b=0

* 324 fF, 782 fF in all, Ron 50 Ohm
xc6p        sp    a6    cap_cmim w=20.8u l=20.8u
xc6n        sn    b6    cap_cmim w=20.8u l=20.8u
xs6         a6    t6    b6     vss sg13_lv_nmos w=13.2u l=0.13u ng=2
xrbias6a    a6    vss   vss    rhigh w=0.5u l=18u b=0
xrbias6b    b6    vss   vss    rhigh w=0.5u l=18u b=0

* 3.7 pF, 4.5 pF in all, Ron 14 Ohm. With gm Rdeg held low for noise, code 7
* lies close to the bound 1 + gm Rdeg / 2, and the zero is pushed down to
* about 60 MHz to keep 11 dB at ss_bcs. Behind the TIA follower the bank
* loses about 1 dB at code 7. Its off switch is the largest junction on the
* sources at code 0, so the switch is kept as narrow as its corner with the
* MIMs, near 3 GHz, allows.
xc7p        sp    a7    cap_cmim w=70.6u l=70.6u
xc7n        sn    b7    cap_cmim w=70.6u l=70.6u
xs7         a7    t7    b7     vss sg13_lv_nmos w=47.4u l=0.13u ng=3
xrbias7a    a7    vss   vss    rhigh w=0.5u l=18u b=0
xrbias7b    b7    vss   vss    rhigh w=0.5u l=18u b=0

* ------------------------------------------------------------------------------
* common-mode loop
* ------------------------------------------------------------------------------

* The load resistors spread by 11 % over the corners, while the window for
* the output common mode is 0.85 to 1.0 V. The output common mode is sensed
* and held at 0.79 vdd by trimming part of the tail current.

* 47 kOhm each, 1 % of the load
xrsensep    outp  cm    vss    rhigh w=0.5u l=14.5u b=0
xrsensen    outn  cm    vss    rhigh w=0.5u l=14.5u b=0

* 11 : 3 parallel units of one size give 11/14 vdd from a ratio, 20 uA
xrreftop    vdd   ref   vss    rhigh w=0.5u l=50u b=0 m=11
xrrefbot    ref   vss   vss    rhigh w=0.5u l=50u b=0 m=3

* 25 uA OTA. Its loads are wide for a low vsg, because the inputs sit at
* 0.79 vdd and their drains must stay 0.2 V above the tail node at ss.
xmotatail   otail ibias vss    vss sg13_lv_nmos w=5u    l=0.5u ng=1
xmotaref    omir  ref   otail  vss sg13_lv_nmos w=8u    l=0.5u ng=2
xmotasense  ctrl  cm    otail  vss sg13_lv_nmos w=8u    l=0.5u ng=2
xmotamir    omir  omir  vdd    vdd sg13_lv_pmos w=24u   l=0.5u ng=4
xmotaout    ctrl  omir  vdd    vdd sg13_lv_pmos w=24u   l=0.5u ng=4

* The OTA drives a PMOS gate and a diode rather than the trim devices, so
* that its output sits mid-rail and the trim devices get a low vdsat. The
* PMOS is wide enough that its gate settles within 20 mV of the mirror node,
* which keeps the systematic offset of the loop near 1 mV.
* 8 x the diode in the trim devices, about 0.12 mA a side at ss. Their noise
* reaches the output as a tail's does, so they carry only what the resistor
* tails leave over at the corners, and L 1u keeps their gm/Id low.
xmcmsource  cmd   ctrl  vdd    vdd sg13_lv_pmos w=48u   l=0.5u ng=8
xmcmdiode   cmd   cmd   vss    vss sg13_lv_nmos w=5u    l=1u   ng=1
xmcmp       sp    cmd   vss    vss sg13_lv_nmos w=40u   l=1u   ng=8
xmcmn       sn    cmd   vss    vss sg13_lv_nmos w=40u   l=1u   ng=8

* 2.4 pF, dominant pole of the loop. The larger loads raise the loop gain,
* and 0.8 pF rang for 45 ns at ff.
xccomp      ctrl  vdd   cap_cmim w=40u l=40u

.ends ctle
