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

* 50 uA at gm/Id 13, pin at 0.36 to 0.41 V over corners
xmbias      ibias ibias vss    vss sg13_lv_nmos w=10u  l=0.5u  ng=2

* 4 x 50 uA a unit, the part of the tail outside the loop
xmtail      tail  ibias vss    vss sg13_lv_nmos w=40u  l=0.5u  ng=8  m={scale}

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
* 0.58 to 0.64 V. That keeps the amplifier's tail 60 mV above the vdsat of its
* mirror at ss, and its output still has room for the 0.51 to 0.57 V that the
* trim device needs.

* 40 kOhm a side into 40 kOhm, 2 % of unit gain lost to the load
xrsensep    outp  cm    vss    rhigh w=0.5u l=13.4u b=0
xrsensen    outn  cm    vss    rhigh w=0.5u l=13.4u b=0
xrsensebot  cm    vss   vss    rhigh w=0.5u l=13.4u b=0

* 0.51 vdd, which is 0.76 vdd after the same division, 8 uA
xrreftop    vdd   ref   vss    rhigh w=0.5u l=24.8u b=0
xrrefbot    ref   vss   vss    rhigh w=0.5u l=25.7u b=0

* 20 uA tail, inputs in weak inversion at L 1u
xmotatail   otail ibias vss    vss sg13_lv_nmos w=4u   l=0.5u  ng=1
xmotasense  omir  cm    otail  vss sg13_lv_nmos w=8u   l=1u    ng=2
xmotaref    ctrl  ref   otail  vss sg13_lv_nmos w=8u   l=1u    ng=2
xmotamir    omir  omir  vdd    vdd sg13_lv_pmos w=2u   l=0.5u  ng=1
xmotaout    ctrl  omir  vdd    vdd sg13_lv_pmos w=2u   l=0.5u  ng=1

* 0.21 to 0.59 mA a unit over corners and stages. Minimum length raises the
* threshold, so the gate sits 0.05 to 0.08 V higher than at 0.5 um while vdsat
* falls. 50 mV of saturation margin is kept down to a 0.22 V tail.
xmcm        tail  ctrl  vss    vss sg13_lv_nmos w=40u  l=0.13u ng=10 m={scale}

* 0.4 pF, loop unity gain 38 to 92 MHz, phase margin 68 degrees or more
xccomp      ctrl  vss   cap_cmim w=16.3u l=16.3u

.ends la_stage
