* ==============================================================================
* tia.sp  regulated-cascode TIA with matched dummy half
* ==============================================================================
*
* Operating points quoted below are typical with the PRBS mean in, slow-corner
* figures in brackets. The follower outputs are AC coupled, because the load
* leaves the drains at 0.62 to 0.75 V over the corners and no follower off that
* level reaches the 0.75 to 0.9 V window at every corner.
*
* Budget at ss, schematic with device parasitics. Every change shares the
* input node, the regulated gate and the drain, so each was chosen against the
* budget below. The noise column is each group's share of the noise bench's
* input-referred figure at CTLE code 4, integrated to 1.75 GHz (473 nArms on
* the schematic, wiring not included, and 442 nArms extracted).
*
*   node        load                                          fF
*   in          junction 150, pad and ESD 200                 350
*               booster 44, overlaps 40 and 39 x 2.2 Miller   170
*               common-gate source 20, sink device 13          33
*               neighbours' capacitors 11, runs 30             41
*   regmain     common-gate gate 20, cascode drain 22           46
*               clamp 2, booster load 2
*   drainmain   common-gate drain 11, clamp 2, follower 8      21
*               resistor plates about 3
*
*   group       sources                                    nArms
*   booster     booster, its load and cascode                321
*   sink        resistors, loop device, degeneration         168
*   cg          common-gate device                           157
*   followers   both followers and their sources             123
*   load        load resistor                                117
*   ctle        CTLE at code 4                               194
*
* The booster group rises with the input capacitance at high frequency. Its
* current is 1.5 times that of the first cut in a 1.5 times wider device,
* which holds the input level and the common-gate headroom and took 18 nArms
* off at equal bandwidth. Every change that widens the bandwidth adds about
* 2 to 6 nArms for each 10 MHz at ss, so the bandwidth is held near 1.0 GHz
* after extraction and not pushed further. The last 4% came from a load 4%
* lower, which leaves 2.50 kOhm at ss after extraction. A wider cascode
* multiplies less of the booster's gate-drain capacitance at the input and
* widens the band at no noise at ss, but the response then rolls off more
* steeply. At 2.5 times the width the group delay spread to 1.25 GHz rose from
* 42 to 74 ps at ss and the lane's eye lost 0.031 UI at tt and ss, so the
* cascode stays at 36 um.

.subckt tia in in_dummy cancel_a cancel_b outp outn vdd vss ibias

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

xmbias        ibias     ibias     vss       vss  sg13_lv_nmos w=20u  l=1u    ng=4   $ 50 uA, pin at 0.32 to 0.37 V
xmbiascopy    pbias     ibias     vss       vss  sg13_lv_nmos w=20u  l=1u    ng=4   $ 50 uA into the PMOS diode
xmpdiode      pbias     pbias     vdd       vdd  sg13_lv_pmos w=10u  l=0.3u  ng=2   $ 5 uA/um, as the follower sources
xrpfilter     pbias     psource   vss       rhigh w=0.5u l=150u  b=0             $ 490 kOhm with 0.6 pF, 550 kHz
xcpfilter     vdd       psource   cap_cmim  w=20u  l=20u                         $ keeps diode noise off the outputs

* booster cascode gate, 0.67 of the supply
xrcasctop     vdd       casc      vss       rhigh w=0.5u l=25u   b=0             $ 81 kOhm
xrcascbot     casc      vss       vss       rhigh w=0.5u l=50u   b=0             $ 162 kOhm, 5 uA
xccasc        casc      vss       cap_cmim  w=20u  l=20u

* Follower gate level, 0.42 of the supply less a replica PMOS drop, so the
* output follows 0.42 vdd plus 0.58 of the follower's source-gate voltage and
* stays at 0.76 to 0.87 V over the corners and crossings. The level is set
* 10 mV above the bottom of the CTLE's input window at ff_hot_low (0.75 V),
* because the follower source's margin at ss is what the output leaves under
* the supply.
xmlevelrep    levelrep  levelrep  vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ about the follower's current density
xrleveltop    levelrep  level     vss       rppd  w=0.5u l=30.0u  b=0            $ rppd, the replica current moves less than with rhigh
xrlevelbot    level     vss       vss       rppd  w=0.5u l=22.0u  b=0
xclevel       level     vss       cap_cmim  w=20u  l=20u

* ------------------------------------------------------------------------------
* main half
* ------------------------------------------------------------------------------

* load and common-gate device
xrloadmain    vdd       drainmain vss       rppd  w=1u   l=11.2u  b=0            $ 2.87 kOhm, 2.36 (2.50) kOhm after the follower, narrow for less plate C
xmcgmain      drainmain regmain   in        vss  sg13_lv_nmos w=16u  l=0.2u  ng=4   $ 168 (153) uA, gm 2.1 mS, narrow for drain C
xmclampmain   vdd       regmain   drainmain vss  sg13_lv_nmos w=2u   l=0.13u ng=1   $ off at the victim, see below

* An aggressor at 22 uA asks the common-gate device for 270 uA, more than the
* load can pass above the input level. The clamp then feeds the drain from the
* regulated gate, which rises as the input falls, and holds the input node
* within 25 mV.

* booster
xrboostmain   vdd       regmain   vss       rppd  w=3u   l=12.3u b=0             $ 1.07 kOhm, 0.29 (0.21) V drop
xmcascmain    regmain   casc      boostmain vss  sg13_lv_nmos w=36u  l=0.13u ng=6   $ keeps booster Cgd out of Miller, 2.7 mS at ss, no wider, see above
xmboostmain   boostmain in        vss       vss  sg13_lv_nmos w=96u  l=0.2u  ng=12  $ 267 (175) uA, gm 5.0 (3.2) mS, A = 5.3 (3.8), sets in at 0.38 V

* crosstalk cancellation
* The booster's cascode source carries -1.2 (ss) to -1.6 (ff) times the input.
* Each capacitor feeds that copy of this lane's input into a neighbour's input,
* where it cancels the current that the 13.5 fF between the bond wires couples
* in. The capacitors sit at this end, and the run to the neighbour carries the
* neighbour's input, screened. An edge lane ties its unused port to its own
* dummy input. The node lags the input by 26 degrees at 1 GHz, so a match at
* low frequency (11 fF) leaves more closure at code 7 than it removes, and the
* capacitor is sized for the least closure at ss.
xccancela     boostmain cancel_a  cap_cmim w=1.75u l=1.75u                        $ 4.9 fF, least closure at ss of six sizes, 3.6 to 13.1 fF
xccancelb     boostmain cancel_b  cap_cmim w=1.75u l=1.75u

* Sink, an rppd for most of the bias and the loop device for the photocurrent.
* The rppd tracks the load, so the load drop holds over the passive corners.
* Its foot is lifted when the input level rises above 0.34 vdd (below).
xrsinkmain    in        footmain  vss       rppd  w=1u   l=8.56u b=0             $ 2.5 kOhm, 148 uA at ss with the loop device
xmsinkmain    in        sinkgate  sinkmain  vss  sg13_lv_nmos w=20u  l=0.5u  ng=4   $ 5 uA plus the mean photocurrent, 255 uA max, narrow for input C
xrdegenmain   sinkmain  vss       vss       rppd  w=4u   l=7.6u  b=0             $ 500 Ohm, caps loop gain at 255 uA

* follower, AC coupled
xccouplemain  drainmain followmain cap_cmim w=18.2u l=18.2u                      $ 0.5 pF, smaller plates on the drain, 1.2% divider loss
xrgatemain    level     tapmain   vss       rhigh w=0.5u l=767u  b=0             $ 2.49 MOhm, 2.6 MOhm in all, 122 kHz corner
xrgatenearmain tapmain  followmain vss      rhigh w=0.5u l=35u   b=0             $ 114 kOhm, screens the lumped cap above
xmfollowmain  outp      followmain vss      outp sg13_lv_pmos w=20u  l=0.13u ng=4   $ 333 uA, gm 2.8 mS, own well, gain 0.88
xmsourcemain  vdd       psource   outp      vdd  sg13_lv_pmos w=60u  l=0.3u  ng=12  $ 6 x 50 uA, 0.15 (0.062) V margin

* The kit's resistor model lumps half of its substrate capacitance at each end.
* The gate resistor is split, so only the short segment's share loads the
* follower gate, as on silicon where the long segment is distributed.

* ------------------------------------------------------------------------------
* dummy half
* ------------------------------------------------------------------------------

xcjunction    in_dummy  vss       cap_cmim  w=9.95u l=9.95u                      $ 150 fF detector junction replica

xrloaddummy   vdd       draindummy vss      rppd  w=1u   l=11.2u  b=0
xmcgdummy     draindummy regdummy in_dummy  vss  sg13_lv_nmos w=16u  l=0.2u  ng=4
xmclampdummy  vdd       regdummy  draindummy vss sg13_lv_nmos w=2u   l=0.13u ng=1

xrboostdummy  vdd       regdummy  vss       rppd  w=3u   l=12.3u b=0
xmcascdummy   regdummy  casc      boostdummy vss sg13_lv_nmos w=36u  l=0.13u ng=6
xmboostdummy  boostdummy in_dummy vss       vss  sg13_lv_nmos w=96u  l=0.2u  ng=12

* The dummy's bias is the main half's reference: its resistor and 5 uA mirror
* set the common-gate current that the loop copies into the main half.
xrsinkdummy   in_dummy  footdummy vss       rppd  w=1u   l=8.56u b=0
xmsinkdummy   in_dummy  ibias     vss       vss  sg13_lv_nmos w=2u   l=1u    ng=1   $ 5 uA, as the main loop device's base

xccoupledummy draindummy followdummy cap_cmim w=18.2u l=18.2u
xrgatedummy   level     tapdummy  vss       rhigh w=0.5u l=767u  b=0
xrgateneardummy tapdummy followdummy vss    rhigh w=0.5u l=35u   b=0
xmfollowdummy outdummy  followdummy vss     outdummy sg13_lv_pmos w=20u l=0.13u ng=4
xmsourcedummy vdd       psource   outdummy  vdd  sg13_lv_pmos w=60u  l=0.3u  ng=12

* output filter, 10 MHz
xrfilter      outdummy  outn      vss       rppd  w=1u   l=15.3u b=0             $ 4 kOhm, no DC current
xcfilter      outn      vss       cap_cmim  w=51.6u l=51.6u                      $ 4 pF, kT/C about 13 nArms

* ------------------------------------------------------------------------------
* sink foot
* ------------------------------------------------------------------------------

* The input level is the booster's gate-source voltage, which rises 50 mV at
* the cold slow corner. Above 0.34 vdd the servo lifts both sink feet by 1.5
* times the excess, which takes the load drop down as the input rises and
* holds the common-gate margin. Below it the servo output sits at the clamp and
* the foot devices are switches in triode, a few mV above ground, so the sink
* noise at ss is that of the resistor alone.
xsfootmain    footmain  footgate  vss       vss  sg13_lv_nmos w=192u l=0.13u ng=32  $ 12 Ohm switch, 6 mV at ss
xcfootmain    footmain  vss       cap_cmim  w=40u  l=40u  $ 2.4 pF, keeps the servo's noise off the input
xsfootdummy   footdummy footgate  vss       vss  sg13_lv_nmos w=192u l=0.13u ng=32  $ the sensed foot
xrfoottop     vdd       foottap   vss       rhigh w=0.5u l=109u b=0  $ 388 kOhm, 0.34 vdd at the input level
xrfootbot     foottap   footdummy vss       rhigh w=0.5u l=56u b=0
xrfoottail    vdd       foottail  vss       rhigh w=0.5u l=12u b=0  $ 43 kOhm, 5 uA, a resistor tail keeps headroom at ss_cold
xmfootin      footgate  in_dummy  foottail  vdd  sg13_lv_pmos w=10u   l=4u    ng=1  $ long for a low threshold
xmfoottapin   footdiode foottap   foottail  vdd  sg13_lv_pmos w=10u   l=4u    ng=1
xmfootdiode   footdiode footdiode vss       vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmfootmirror  footgate  footdiode vss       vss  sg13_lv_nmos w=1u   l=1u    ng=1
xmfootclamp   vss       vss       footgate  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1  $ holds the servo output near 0.55 V, keeps the pair saturated
xcfootgate    footgate  vss       cap_cmim  w=20u l=20u  $ dominant pole

* ------------------------------------------------------------------------------
* sink loop
* ------------------------------------------------------------------------------

* The drains are compared, and the difference is integrated on 5 pF. The
* output mirrors copy 1/20 of each side, so Gm is about 0.7 uS and the loop
* crosses over at 10 to 70 kHz over the corners and photocurrents. The OTA
* gates are fed through 100 kOhm to keep their capacitance off the drains.
xmotatail     otatail   ibias     vss       vss  sg13_lv_nmos w=0.4u l=1u    ng=1   $ 1 uA
xrotamain     drainmain otagatemain vss     rhigh w=0.5u l=31u   b=0             $ 100 kOhm, corner near 0.5 GHz with the gate
xrotadummy    draindummy otagatedummy vss      rhigh w=0.5u l=31u b=0
xmotamain     otamain   otagatemain otatail vss  sg13_lv_nmos w=2u   l=1u    ng=1   $ weak inversion, 15 uS
xmotadummy    otadummy  otagatedummy otatail vss sg13_lv_nmos w=2u   l=1u    ng=1
xmotaloadmain otamain   otamain   vdd       vdd  sg13_lv_pmos w=1u   l=2u    ng=1 m=20 $ 20 units, each copy takes one
xmotaloaddummy otadummy otadummy  vdd       vdd  sg13_lv_pmos w=1u   l=2u    ng=1 m=20
xmotaup       sinkgate  otamain   vdd       vdd  sg13_lv_pmos w=1u   l=2u    ng=1 m=1  $ 1/20 copy, 25 nA
xmotacopy     otacopy   otadummy  vdd       vdd  sg13_lv_pmos w=1u   l=2u    ng=1 m=20
xmotadiode    otacopy   otacopy   vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=20 $ short for a high threshold, 65 mV over vdsat at ff_hot_low
xmotadown     sinkgate  otacopy   vss       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ 1/20 copy, 25 nA
xcloop        sinkgate  vss       cap_cmim  w=58u  l=58u                         $ 5 pF

.ends tia
