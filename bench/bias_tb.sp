* bias design bench

* ==============================================================================
* bias_tb.sp  output currents, compliance and supply of bias
* ==============================================================================

.include spice/bias.sp

* ------------------------------------------------------------------------------
* block on receiving diodes
* ------------------------------------------------------------------------------

vdd   vdd  0 {vdd}
iref  vdd  iref 50u
xbias iref tia ctle la1 la2 la3 trim vdd 0 bias

vtia  tia  dtia  0
vctle ctle dctle 0
vla1  la1  dla1  0
vla2  la2  dla2  0
vla3  la3  dla3  0
vtrim trim dtrim 0

xltia  dtia  dtia  0 0 sg13_lv_nmos w=2u l=1u
xlctle dctle dctle 0 0 sg13_lv_nmos w=2u l=1u
xlla1  dla1  dla1  0 0 sg13_lv_nmos w=2u l=1u
xlla2  dla2  dla2  0 0 sg13_lv_nmos w=2u l=1u
xlla3  dla3  dla3  0 0 sg13_lv_nmos w=2u l=1u
xltrim dtrim dtrim 0 0 sg13_lv_nmos w=2u l=1u

* ------------------------------------------------------------------------------
* compliance copies
* ------------------------------------------------------------------------------

* Copy k has output k on the swept source and the other five on diodes. The
* copies draw from their own supply so that the block's supply current stays
* readable on vdd.
.subckt load pin
xl pin pin 0 0 sg13_lv_nmos w=2u l=1u
.ends load

vsupply supply 0 {vdd}
vsweep  sweep  0 0.55

iref1 supply r1 50u
xcopy1 r1 s1 c1 c1b c1c c1d c1e supply 0 bias
vs1 s1 sweep 0
xc1a c1 load
xc1b c1b load
xc1c c1c load
xc1d c1d load
xc1e c1e load

iref2 supply r2 50u
xcopy2 r2 c2 s2 c2b c2c c2d c2e supply 0 bias
vs2 s2 sweep 0
xc2a c2 load
xc2b c2b load
xc2c c2c load
xc2d c2d load
xc2e c2e load

iref3 supply r3 50u
xcopy3 r3 c3 c3b s3 c3c c3d c3e supply 0 bias
vs3 s3 sweep 0
xc3a c3 load
xc3b c3b load
xc3c c3c load
xc3d c3d load
xc3e c3e load

iref4 supply r4 50u
xcopy4 r4 c4 c4b c4c s4 c4d c4e supply 0 bias
vs4 s4 sweep 0
xc4a c4 load
xc4b c4b load
xc4c c4c load
xc4d c4d load
xc4e c4e load

iref5 supply r5 50u
xcopy5 r5 c5 c5b c5c c5d s5 c5e supply 0 bias
vs5 s5 sweep 0
xc5a c5 load
xc5b c5b load
xc5c c5c load
xc5d c5d load
xc5e c5e load

iref6 supply r6 50u
xcopy6 r6 c6 c6b c6c c6d c6e s6 supply 0 bias
vs6 s6 sweep 0
xc6a c6 load
xc6b c6b load
xc6c c6c load
xc6d c6d load
xc6e c6e load

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
op
let ib_tia_ua   = i(vtia)  * 1e6
let ib_ctle_ua  = i(vctle) * 1e6
let ib_la1_ua   = i(vla1)  * 1e6
let ib_la2_ua   = i(vla2)  * 1e6
let ib_la3_ua   = i(vla3)  * 1e6
let ib_trim_ua  = i(vtrim) * 1e6
let v_iref      = v(iref)
let v_pin       = v(tia)
let v_pbias     = v(xbias.pbias)
let supply_ua   = -i(vdd)  * 1e6
let margin_mirror  = @n.xbias.xmmirror.nsg13_lv_nmos[vsat]
let margin_cascode = @n.xbias.xmcascode.nsg13_lv_nmos[vsat]
let margin_casref  = @n.xbias.xmcasref.nsg13_lv_nmos[vsat]
let margin_output  = @n.xbias.xmtia.nsg13_lv_pmos[vsat]
print ib_tia_ua ib_ctle_ua ib_la1_ua ib_la2_ua ib_la3_ua ib_trim_ua
print v_iref v_pin v_pbias supply_ua
print margin_mirror margin_cascode margin_casref margin_output

* compliance over 0.3 to 0.8 V
dc vsweep 0.3 0.8 0.01
let deviation1 = vecmax(abs(i(vs1) / 50e-6 - 1))
let deviation2 = vecmax(abs(i(vs2) / 50e-6 - 1))
let deviation3 = vecmax(abs(i(vs3) / 50e-6 - 1))
let deviation4 = vecmax(abs(i(vs4) / 50e-6 - 1))
let deviation5 = vecmax(abs(i(vs5) / 50e-6 - 1))
let deviation6 = vecmax(abs(i(vs6) / 50e-6 - 1))
let worst = deviation1
if deviation2 > worst
  let worst = deviation2
end
if deviation3 > worst
  let worst = deviation3
end
if deviation4 > worst
  let worst = deviation4
end
if deviation5 > worst
  let worst = deviation5
end
if deviation6 > worst
  let worst = deviation6
end
let worst_error_pct = worst * 100
let ib_tia_low_ua  = i(vs1)[0]  * 1e6
let ib_tia_high_ua = i(vs1)[50] * 1e6
print ib_tia_low_ua ib_tia_high_ua worst_error_pct
.endc

.end
