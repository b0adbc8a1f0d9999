LA gain, bandwidth, swing, common mode and trim
* ==============================================================================
* la_tb.sp  limiting amplifier and trim DAC design bench
* ==============================================================================

.include spice/la_stage.sp
.include spice/trimdac.sp
.include spice/la.sp
.include spice/bias.sp
.include spice/slicer.sp

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

* The LA has a supply of its own so that its current reads on vdd alone.
vdd       vdd       0         {vdd}
vbench    bench     0         {vdd}

iref      bench     iref      50u
xbias     iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim bench 0 bias
xmloadtia  ib_tia   ib_tia    0  0 sg13_lv_nmos w=2u l=1u
xmloadctle ib_ctle  ib_ctle   0  0 sg13_lv_nmos w=2u l=1u

* ------------------------------------------------------------------------------
* driver
* ------------------------------------------------------------------------------

* CTLE output, 1 kOhm a side. vdiff is the differential input: DC for the trim
* null, AC 1 for the gains, and a pattern for the swing. From 0 to 12.8 ns it
* holds 3.2 ns runs at 200 mVppd, then 1010 at 200 mVppd to 16 ns, then 1010 at
* 50 mVppd to 22.4 ns, with 50 ps 20-80% edges.
vcm       cm        0         0.9
vdiff     diff      0         dc 0 ac 1 pwl(
+ 0       0.1     3.158n  0.1     3.242n -0.1     6.358n -0.1
+ 6.442n  0.1     9.558n  0.1     9.642n -0.1     12.758n -0.1
+ 12.842n 0.1     13.158n 0.1     13.242n -0.1    13.558n -0.1
+ 13.642n 0.1     13.958n 0.1     14.042n -0.1    14.358n -0.1
+ 14.442n 0.1     14.758n 0.1     14.842n -0.1    15.158n -0.1
+ 15.242n 0.1     15.558n 0.1     15.642n -0.1    15.958n -0.1
+ 16.042n 0.025   16.358n 0.025   16.442n -0.025  16.758n -0.025
+ 16.842n 0.025   17.158n 0.025   17.242n -0.025  17.558n -0.025
+ 17.642n 0.025   17.958n 0.025   18.042n -0.025  18.358n -0.025
+ 18.442n 0.025   18.758n 0.025   18.842n -0.025  19.158n -0.025
+ 19.242n 0.025   19.558n 0.025   19.642n -0.025  19.958n -0.025
+ 20.042n 0.025   20.358n 0.025   20.442n -0.025  20.758n -0.025
+ 20.842n 0.025   21.158n 0.025   21.242n -0.025  21.558n -0.025
+ 21.642n 0.025   21.958n 0.025   22.042n -0.025  22.4n   -0.025 )
edrivep   drivep    cm        diff      0         0.5
edriven   driven    cm        diff      0         -0.5
rdrivep   drivep    inp       1k
rdriven   driven    inn       1k

* ------------------------------------------------------------------------------
* limiting amplifier
* ------------------------------------------------------------------------------

vtrim0    trim0     0         0
vtrim1    trim1     0         0
vtrim2    trim2     0         0
vtrim3    trim3     0         0
vtrim4    trim4     0         0
vtrim5    trim5     0         0
vtrim6    trim6     0         0
vtrim7    trim7     0         0
vtrim8    trim8     0         {vdd}

xla       inp inn outp outn
+         trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+         vdd 0 ib_la1 ib_la2 ib_la3 ib_trim la

* ------------------------------------------------------------------------------
* slicer load
* ------------------------------------------------------------------------------

* Four slicers on clk0 to clk3, 625 MHz, 90 degrees apart, 50 ps 20-80% edges
* through 100 Ohm. The clocks rest low in the operating point and in the first
* AC run, which leaves every slicer in reset.
vclk0     clksrc0   0         pulse(0 {vdd} 0.2n    83.3p 83.3p 716.7p 1.6n)
vclk1     clksrc1   0         pulse(0 {vdd} 0.6n    83.3p 83.3p 716.7p 1.6n)
vclk2     clksrc2   0         pulse(0 {vdd} 1.0n    83.3p 83.3p 716.7p 1.6n)
vclk3     clksrc3   0         pulse(0 {vdd} 1.4n    83.3p 83.3p 716.7p 1.6n)
rclk0     clksrc0   clk0      100
rclk1     clksrc1   clk1      100
rclk2     clksrc2   clk2      100
rclk3     clksrc3   clk3      100

xslicer0  outp outn clk0 q0 qb0 bench 0 slicer
xslicer1  outp outn clk1 q1 qb1 bench 0 slicer
xslicer2  outp outn clk2 q2 qb2 bench 0 slicer
xslicer3  outp outn clk3 q3 qb3 bench 0 slicer

* route from the last stage to the slicers
cwoutp    outp      0         15f
cwoutn    outn      0         15f

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
set noaskquit

* operating point at code 256
op
let vhigh = v(vdd)
set high = "$&vhigh"
let la_supply_ma = -i(vdd) * 1e3
let trimdac_ua = 1e6 * (@n.xla.xtrim.xmcell0.nsg13_lv_nmos[ids]
+ + @n.xla.xtrim.xmcell1.nsg13_lv_nmos[ids] + @n.xla.xtrim.xmcell2.nsg13_lv_nmos[ids]
+ + @n.xla.xtrim.xmcell3.nsg13_lv_nmos[ids] + @n.xla.xtrim.xmcell4.nsg13_lv_nmos[ids]
+ + @n.xla.xtrim.xmcell5.nsg13_lv_nmos[ids] + @n.xla.xtrim.xmcell6.nsg13_lv_nmos[ids]
+ + @n.xla.xtrim.xmcell7.nsg13_lv_nmos[ids] + @n.xla.xtrim.xmcell8.nsg13_lv_nmos[ids]
+ + @n.xla.xtrim.xmcellextra.nsg13_lv_nmos[ids])

* supply per stage
* Each stage draws its tail and loop currents plus an unscaled share for the
* loop amplifier and the dividers, which is the same in every stage and is
* taken as a third of what the tails and the DAC leave of the LA supply.
let tail1_ma = 1e3 * (@n.xla.xstage1.xmtail.nsg13_lv_nmos[ids] + @n.xla.xstage1.xmcm.nsg13_lv_nmos[ids])
let tail2_ma = 1e3 * (@n.xla.xstage2.xmtail.nsg13_lv_nmos[ids] + @n.xla.xstage2.xmcm.nsg13_lv_nmos[ids])
let tail3_ma = 1e3 * (@n.xla.xstage3.xmtail.nsg13_lv_nmos[ids] + @n.xla.xstage3.xmcm.nsg13_lv_nmos[ids])
let share_ma = (la_supply_ma - trimdac_ua * 1e-3 - tail1_ma - tail2_ma - tail3_ma) / 3
let stage1_ma = tail1_ma + share_ma
let stage2_ma = tail2_ma + share_ma
let stage3_ma = tail3_ma + share_ma

let stage1_cm = (v(xla.out1p) + v(xla.out1n)) / 2
let stage2_cm = (v(xla.out2p) + v(xla.out2n)) / 2
let stage3_cm = (v(outp) + v(outn)) / 2
let ib_la1_v = v(ib_la1)
let ib_la3_v = v(ib_la3)
let ib_trim_v = v(ib_trim)
let pair1_vsat = @n.xla.xstage1.xmpairp.nsg13_lv_nmos[vsat]
let pair3_vsat = @n.xla.xstage3.xmpairp.nsg13_lv_nmos[vsat]
let tail1_vsat = @n.xla.xstage1.xmtail.nsg13_lv_nmos[vsat]
let tail3_vsat = @n.xla.xstage3.xmtail.nsg13_lv_nmos[vsat]
let cm1_vsat = @n.xla.xstage1.xmcm.nsg13_lv_nmos[vsat]
let cm3_vsat = @n.xla.xstage3.xmcm.nsg13_lv_nmos[vsat]
let cell8_vsat = @n.xla.xtrim.xmcell8.nsg13_lv_nmos[vsat]
echo "la_supply_ma = $&la_supply_ma"
echo "trimdac_ua = $&trimdac_ua"
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage3_ma = $&stage3_ma"
echo "stage_share_ma = $&share_ma"
echo "stage1_cm = $&stage1_cm"
echo "stage2_cm = $&stage2_cm"
echo "stage3_cm = $&stage3_cm"
echo "ib_la1_v = $&ib_la1_v"
echo "ib_la3_v = $&ib_la3_v"
echo "ib_trim_v = $&ib_trim_v"
echo "pair1_vsat = $&pair1_vsat"
echo "pair3_vsat = $&pair3_vsat"
echo "tail1_vsat = $&tail1_vsat"
echo "tail3_vsat = $&tail3_vsat"
echo "cm1_vsat = $&cm1_vsat"
echo "cm3_vsat = $&cm3_vsat"
echo "cell8_vsat = $&cell8_vsat"

* first stage at the ends of the input common-mode range
alter vcm dc = 0.8
op
let low_cm = (v(xla.out1p) + v(xla.out1n)) / 2
let low_tail_vsat = @n.xla.xstage1.xmtail.nsg13_lv_nmos[vsat]
let low_cm_vsat = @n.xla.xstage1.xmcm.nsg13_lv_nmos[vsat]
echo "stage1_cm_input800 = $&low_cm"
echo "tail1_vsat_input800 = $&low_tail_vsat"
echo "cm1_vsat_input800 = $&low_cm_vsat"
alter vcm dc = 1.0
op
let high_cm = (v(xla.out1p) + v(xla.out1n)) / 2
let high_pair_vsat = @n.xla.xstage1.xmpairp.nsg13_lv_nmos[vsat]
echo "stage1_cm_input1000 = $&high_cm"
echo "pair1_vsat_input1000 = $&high_pair_vsat"
alter vcm dc = 0.9

* small signal, each stage from its own input pins, every slicer in reset
ac dec 40 1e6 40e9
let gain1 = vdb(xla.out1p, xla.out1n) - vdb(inp, inn)
let gain2 = vdb(xla.out2p, xla.out2n) - vdb(xla.out1p, xla.out1n)
let gain3 = vdb(outp, outn) - vdb(xla.out2p, xla.out2n)
let gainla = vdb(outp, outn) - vdb(inp, inn)
meas ac dc1 find gain1 at=10e6
meas ac dc2 find gain2 at=10e6
meas ac dc3 find gain3 at=10e6
meas ac dcla find gainla at=10e6
meas ac atla find gainla at=1.25e9
let level1 = dc1 - 3
let level2 = dc2 - 3
let level3 = dc3 - 3
let levella = dcla - 3
meas ac corner1 when gain1=level1 fall=1
meas ac corner2 when gain2=level2 fall=1
meas ac corner3 when gain3=level3 fall=1
meas ac cornerla when gainla=levella fall=1
let stage1_bw_ghz = corner1 / 1e9
let stage2_bw_ghz = corner2 / 1e9
let stage3_bw_ghz = corner3 / 1e9
let la_bw_ghz = cornerla / 1e9
let la_loss_1g25_db = dcla - atla
let stage2_peak_db = vecmax(gain2) - dc2
let la_peak_db = vecmax(gainla) - dcla
echo "stage1_gain_db = $&dc1"
echo "stage2_gain_db = $&dc2"
echo "stage3_gain_db = $&dc3"
echo "la_gain_db = $&dcla"
echo "stage1_bw_ghz = $&stage1_bw_ghz"
echo "stage2_bw_ghz = $&stage2_bw_ghz"
echo "stage3_bw_ghz = $&stage3_bw_ghz"
echo "la_bw_ghz = $&la_bw_ghz"
echo "la_loss_1g25_db = $&la_loss_1g25_db"
echo "stage2_peak_db = $&stage2_peak_db"
echo "la_peak_db = $&la_peak_db"
set lagain = "$&dcla"

* small signal with clk0 and clk1 high, the load between clock edges
* Two slicers evaluate at any time, so this is the load that the last stage
* sees while a bit is sampled. 2 mV at the input settles their latches to one
* decision, because a balanced latch in the operating point gives no useful
* small-signal load.
alter vclk0 dc = $high
alter vclk1 dc = $high
alter vdiff dc = 0.002
ac dec 40 1e6 40e9
let gain2 = vdb(xla.out2p, xla.out2n) - vdb(xla.out1p, xla.out1n)
let gain3 = vdb(outp, outn) - vdb(xla.out2p, xla.out2n)
let gainla = vdb(outp, outn) - vdb(inp, inn)
meas ac dc2clocked find gain2 at=10e6
meas ac dc3clocked find gain3 at=10e6
meas ac dclaclocked find gainla at=10e6
meas ac atlaclocked find gainla at=1.25e9
let level3 = dc3clocked - 3
let levella = dclaclocked - 3
meas ac corner3clocked when gain3=level3 fall=1
meas ac cornerlaclocked when gainla=levella fall=1
let stage3_bw_clocked_ghz = corner3clocked / 1e9
let la_bw_clocked_ghz = cornerlaclocked / 1e9
let la_loss_1g25_clocked_db = dclaclocked - atlaclocked
let stage2_peak_clocked_db = vecmax(gain2) - dc2clocked
let la_peak_clocked_db = vecmax(gainla) - dclaclocked
echo "stage3_bw_clocked_ghz = $&stage3_bw_clocked_ghz"
echo "la_bw_clocked_ghz = $&la_bw_clocked_ghz"
echo "la_loss_1g25_clocked_db = $&la_loss_1g25_clocked_db"
echo "stage2_peak_clocked_db = $&stage2_peak_clocked_db"
echo "la_peak_clocked_db = $&la_peak_clocked_db"
alter vclk0 dc = 0
alter vclk1 dc = 0
alter vdiff dc = 0

* trim transfer, minus the input that nulls the LA output at each code
foreach code 0 255 256 257 511
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = $high * (rest - 2 * floor(rest / 2))
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  dc vdiff -0.12 0.12 0.0005
  let vnull = v(outp) - v(outn)
  let cmnode = (v(xla.out1p) + v(xla.out1n)) / 2
  meas dc null{$code} when vnull=0 cross=1
  meas dc cmcode{$code} find cmnode at=0
  let value = -1e3 * null{$code}
  let level = cmcode{$code}
  echo "trim_code{$code}_mv = $&value"
  echo "stage1_cm_code{$code} = $&level"
  set trim{$code} = "$&value"
end
let trim_lsb_mv = ($trim257 - $trim255) / 2
let trim_step_mv = ($trim511 - $trim0) / 511
let trim_range_pos_mv = $trim511
let trim_range_neg_mv = $trim0
let trim_step_slicer_mv = trim_step_mv * 10 ^ ($lagain / 20)
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_step_slicer_mv = $&trim_step_slicer_mv"

* large signal at code 256 with the slicers clocked
* The settled windows each hold two rising and two falling clock edges, so
* whatever moves the outputs there is kickback. Recovery is timed from the
* middle of the clk2 edge that starts each window's first decision to the last
* time the output is 10 mV short of its level before that edge.
foreach bit 0 1 2 3 4 5 6 7
  alter vtrim$bit dc = 0
end
alter vtrim8 dc = $high
tran 5p 22.4n
let vout = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn)) / 2
meas tran settledhigh avg vout from=8.8n to=9.6n
meas tran settledlow avg vout from=12.0n to=12.8n
meas tran kickhigh min vout from=8.8n to=9.6n
meas tran kicklow max vout from=12.0n to=12.8n
meas tran fasthigh max vout from=14.4n to=16.0n
meas tran fastlow min vout from=14.4n to=16.0n
meas tran smallhigh max vout from=20.8n to=22.4n
meas tran smalllow min vout from=20.8n to=22.4n
meas tran outphighpp pp v(outp) from=8.8n to=9.6n
meas tran outnhighpp pp v(outn) from=8.8n to=9.6n
meas tran outplowpp pp v(outp) from=12.0n to=12.8n
meas tran outnlowpp pp v(outn) from=12.0n to=12.8n
meas tran cmhighpp pp vcmout from=8.8n to=9.6n
meas tran cmlowpp pp vcmout from=12.0n to=12.8n
meas tran beforehigh find vout at=9.0n
meas tran beforelow find vout at=12.2n
let recoverhighlevel = beforehigh - 0.01
let recoverlowlevel = beforelow + 0.01
meas tran recoverhigh when vout=recoverhighlevel cross=last from=9.0n to=9.38n
meas tran recoverlow when vout=recoverlowlevel cross=last from=12.2n to=12.58n
let swing_limited_mvppd = 1e3 * (settledhigh - settledlow)
let swing_limited_kickback_mvppd = 1e3 * (kickhigh - kicklow)
let swing_1010_200mv_mvppd = 1e3 * (fasthigh - fastlow)
let swing_1010_50mv_mvppd = 1e3 * (smallhigh - smalllow)
* worse of two figures as (a + b + |a - b|) / 2
let kickhighpp = (outphighpp + outnhighpp + abs(outphighpp - outnhighpp)) / 2
let kicklowpp = (outplowpp + outnlowpp + abs(outplowpp - outnlowpp)) / 2
let kickback_single_mvpp = 500 * (kickhighpp + kicklowpp + abs(kickhighpp - kicklowpp))
let kickback_cm_mvpp = 500 * (cmhighpp + cmlowpp + abs(cmhighpp - cmlowpp))
let diphigh = settledhigh - kickhigh
let diplow = kicklow - settledlow
let kickback_diff_mv = 500 * (diphigh + diplow + abs(diphigh - diplow))
let recoveryhigh = recoverhigh - 9.0417e-9
let recoverylow = recoverlow - 12.2417e-9
let kickback_recovery_ps = 0.5e12 * (recoveryhigh + recoverylow + abs(recoveryhigh - recoverylow))
echo "swing_limited_mvppd = $&swing_limited_mvppd"
echo "swing_limited_kickback_mvppd = $&swing_limited_kickback_mvppd"
echo "swing_1010_200mv_mvppd = $&swing_1010_200mv_mvppd"
echo "swing_1010_50mv_mvppd = $&swing_1010_50mv_mvppd"
echo "kickback_single_mvpp = $&kickback_single_mvpp"
echo "kickback_cm_mvpp = $&kickback_cm_mvpp"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_recovery_ps = $&kickback_recovery_ps"
.endc

.end
