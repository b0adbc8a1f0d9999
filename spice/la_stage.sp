* ==============================================================================
* la_stage.sp  resistor-loaded limiting amplifier stage
* ==============================================================================

* scale puts that many unit stages in parallel, all but the bias diode and the
* loop amplifier, so gain, swing and common mode stay those of the unit while
* the output resistance falls. neutral multiplies the neutralisation.
.subckt la_stage inp inn outp outn vdd vss ibias scale=1 neutral=1

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* 50 uA at ss, pin at 0.25 to 0.39 V over corners. The width keeps the vdsat
* of the tail devices low, because the tail sits at 0.20 V at ss_cold.
xmbias      ibias ibias vss    vss sg13_lv_nmos w=30u  l=0.5u  ng=6

* 4 x the pin a unit, the part of the tail outside the loop
xmtail      tail  ibias vss    vss sg13_lv_nmos w=120u l=0.5u  ng=24 m={scale}

* ------------------------------------------------------------------------------
* pair and loads
* ------------------------------------------------------------------------------

* 320 uA a side a unit at gm/Id 10, gm 3.2 mS, 7.5 dB into 0.87 kOhm
xmpairp     outn  inp   tail   vss sg13_lv_nmos w=16u  l=0.13u ng=8  m={scale}
xmpairn     outp  inn   tail   vss sg13_lv_nmos w=16u  l=0.13u ng=8  m={scale}

* 0.87 kOhm a unit, 4.1 GHz into the next stage, 1.1 Vppd limited
xrloadp     vdd   outp  vss    rppd  w=1u   l=3.1u  b=0  m={scale}
xrloadn     vdd   outn  vss    rppd  w=1u   l=3.1u  b=0  m={scale}

* 10 fF a unit at neutral 1, about 1.5 times the 6.9 fF gate-drain overlap of
* the pair. It cancels most of the Miller load that the stage puts on the one
* before it, and the excess adds some peaking.
xcneutp     inp   outp  cap_cmim w={2.6u*scale*neutral} l=2.6u
xcneutn     inn   outn  cap_cmim w={2.6u*scale*neutral} l=2.6u

* route to the next stage, longer for a wider cell
cwoutp      outp  vss   {5f*scale}
cwoutn      outn  vss   {5f*scale}

* ------------------------------------------------------------------------------
* common-mode loop
* ------------------------------------------------------------------------------

* The loads spread by 10 % over the corners while the output common mode must
* stay within 0.85 to 1.0 V, so the tail current is trimmed by a loop that holds
* the output common mode near 0.76 vdd. Sense and reference are both divided to
* 0.255 vdd. The amplifier has PMOS inputs, so that its output, the gate of the
* loop device, can sit as low as that device needs when fast and hot (0.34 V)
* and no input device leaves saturation. An NMOS-input amplifier there had its
* output below its own tail.

* 60 kOhm a side into 15 kOhm, 1.4 % of unit gain lost to the load, 19 uA
xrsensep    outp  cm    vss    rhigh w=0.5u l=20.1u b=0
xrsensen    outn  cm    vss    rhigh w=0.5u l=20.1u b=0
xrsensebot  cm    vss   vss    rhigh w=0.5u l=5.0u  b=0

* 0.255 vdd, 7.6 uA
xrreftop    vdd   ref   vss    rhigh w=0.5u l=37.65u b=0
xrrefbot    ref   vss   vss    rhigh w=0.5u l=12.85u b=0

* 10 uA PMOS diode and 20 uA tail, wide for a low vdsat under the 0.85 V tail
xmpsink     pbias ibias vss    vss sg13_lv_nmos w=6u   l=0.5u  ng=1
xmpdiode    pbias pbias vdd    vdd sg13_lv_pmos w=24u  l=1u    ng=4
xmotatail   otail pbias vdd    vdd sg13_lv_pmos w=48u  l=1u    ng=8

* The input gates load the sense divider, and wider inputs put a pole of the
* divider near the loop's unity gain.
xmotasense  omir  cm    otail  vdd sg13_lv_pmos w=16u  l=1u    ng=4
xmotaref    ctrl  ref   otail  vdd sg13_lv_pmos w=16u  l=1u    ng=4
xmotamir    omir  omir  vss    vss sg13_lv_nmos w=2u   l=1u    ng=1
xmotaout    ctrl  omir  vss    vss sg13_lv_nmos w=2u   l=1u    ng=1

* 0.20 to 0.47 mA a unit over corners and stages, gate at 0.34 to 0.57 V.
* The width holds vdsat at the 0.21 V tail of stages 2 and 3 at ss_bcs.
xmcm        tail  ctrl  vss    vss sg13_lv_nmos w=100u l=0.13u ng=25 m={scale}

* 0.4 pF, loop unity gain 22 to 51 MHz, phase margin 55 degrees or more
xccomp      ctrl  vss   cap_cmim w=16.3u l=16.3u

.ends la_stage
