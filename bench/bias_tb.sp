* bias design bench

* ==============================================================================
* bias_tb.sp  output currents, tracking law, compliance and loop of bias
* ==============================================================================

.include spice/bias.sp

* ------------------------------------------------------------------------------
* receiving bias devices
* ------------------------------------------------------------------------------

* xmbias of each block
.subckt tiaload pin
xm pin pin 0 0 sg13_lv_nmos w=20u l=1u ng=4
.ends tiaload

.subckt stageload pin
xm pin pin 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
.ends stageload

.subckt trimload pin
xm pin pin 0 0 sg13_lv_nmos w=0.5u l=10u m=160
.ends trimload

* ------------------------------------------------------------------------------
* block on the receiving devices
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

xltia  dtia  tiaload
xlctle dctle stageload
xlla1  dla1  stageload
xlla2  dla2  stageload
xlla3  dla3  stageload
xltrim dtrim trimload

* ------------------------------------------------------------------------------
* compliance copies
* ------------------------------------------------------------------------------

* Copy k has output k on the swept source and the other five on their own
* receiving devices. The copies draw from their own supply so that the
* block's supply current stays readable on vdd.

vsupply supply 0 {vdd}
vsweep  sweep  0 0.4

iref1  supply r1 50u
xcopy1 r1 s1 c1b c1c c1d c1e c1f supply 0 bias
vs1    s1 sweep 0
xc1b   c1b stageload
xc1c   c1c stageload
xc1d   c1d stageload
xc1e   c1e stageload
xc1f   c1f trimload

iref2  supply r2 50u
xcopy2 r2 c2a s2 c2c c2d c2e c2f supply 0 bias
vs2    s2 sweep 0
xc2a   c2a tiaload
xc2c   c2c stageload
xc2d   c2d stageload
xc2e   c2e stageload
xc2f   c2f trimload

iref3  supply r3 50u
xcopy3 r3 c3a c3b s3 c3d c3e c3f supply 0 bias
vs3    s3 sweep 0
xc3a   c3a tiaload
xc3b   c3b stageload
xc3d   c3d stageload
xc3e   c3e stageload
xc3f   c3f trimload

iref4  supply r4 50u
xcopy4 r4 c4a c4b c4c s4 c4e c4f supply 0 bias
vs4    s4 sweep 0
xc4a   c4a tiaload
xc4b   c4b stageload
xc4c   c4c stageload
xc4e   c4e stageload
xc4f   c4f trimload

iref5  supply r5 50u
xcopy5 r5 c5a c5b c5c c5d s5 c5f supply 0 bias
vs5    s5 sweep 0
xc5a   c5a tiaload
xc5b   c5b stageload
xc5c   c5c stageload
xc5d   c5d stageload
xc5f   c5f trimload

iref6  supply r6 50u
xcopy6 r6 c6a c6b c6c c6d c6e s6 supply 0 bias
vs6    s6 sweep 0
xc6a   c6a tiaload
xc6b   c6b stageload
xc6c   c6c stageload
xc6d   c6d stageload
xc6e   c6e stageload

* ------------------------------------------------------------------------------
* known loop
* ------------------------------------------------------------------------------

* Checks the loop-gain measurement. 60 dB with poles at 1 kHz and 1 MHz has
* its unity gain at 786.2 kHz with 51.90 degrees of phase margin.
vkinject kx ky dc 0
ekgain   k1 0 kx 0 -1000
rkpole1  k1 k2 1k
ckpole1  k2 0  159.155n
ekbuffer k3 0 k2 0 1
rkpole2  k3 ky 1k
ckpole2  ky 0  159.155p

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

* outputs on the receiving devices
op
let ib_tia_ua  = i(vtia)  * 1e6
let ib_ctle_ua = i(vctle) * 1e6
let ib_la1_ua  = i(vla1)  * 1e6
let ib_la2_ua  = i(vla2)  * 1e6
let ib_la3_ua  = i(vla3)  * 1e6
let ib_trim_ua = i(vtrim) * 1e6
let pin_tia_v  = v(tia)
let pin_ctle_v = v(ctle)
let pin_la1_v  = v(la1)
let pin_la2_v  = v(la2)
let pin_la3_v  = v(la3)
let pin_trim_v = v(trim)
let supply_ua  = -i(vdd) * 1e6
let v_iref     = v(iref)
let v_pbias    = v(xbias.pbias)
let v_ptrack   = v(xbias.ptrack)
print ib_tia_ua ib_ctle_ua ib_la1_ua ib_la2_ua ib_la3_ua ib_trim_ua
print pin_tia_v pin_ctle_v pin_la1_v pin_la2_v pin_la3_v pin_trim_v
print supply_ua v_iref v_pbias v_ptrack

* tracking law from the rppd's own voltage and current, r_ss being
* r_track_kohm as this deck measures it at ss
let r_ss = 14212
let r_track_kohm = abs(@n.xbias.xrtrack.nr1[v] / @n.xbias.xrtrack.nr1[ibody]) / 1e3
let law_ua = 50 * (v(vdd) / 1.14) * r_ss / (r_track_kohm * 1e3)
let law_error_ctle_pct = (ib_ctle_ua / law_ua - 1) * 100
let law_error_la1_pct  = (ib_la1_ua  / law_ua - 1) * 100
let law_error_la2_pct  = (ib_la2_ua  / law_ua - 1) * 100
let law_error_la3_pct  = (ib_la3_ua  / law_ua - 1) * 100
let law_error_trim_pct = (ib_trim_ua / law_ua - 1) * 100
let vref_v    = v(xbias.vref)
let vtrack_v  = v(xbias.vtrack)
let offset_mv = (vtrack_v - vref_v) * 1e3
print r_track_kohm law_ua
print law_error_ctle_pct law_error_la1_pct law_error_la2_pct law_error_la3_pct law_error_trim_pct
print vref_v vtrack_v offset_mv

* saturation margins, vds - vdsat
let margin_reference = @n.xbias.xmreference.nsg13_lv_nmos[vsat]
let margin_mirror    = @n.xbias.xmmirror.nsg13_lv_nmos[vsat]
let margin_casref    = @n.xbias.xmcasref.nsg13_lv_nmos[vsat]
let margin_cascode   = @n.xbias.xmcascode.nsg13_lv_nmos[vsat]
let margin_diode     = @n.xbias.xmdiode.nsg13_lv_pmos[vsat]
let margin_output    = @n.xbias.xmtia.nsg13_lv_pmos[vsat]
let margin_otatail   = @n.xbias.xmotatail.nsg13_lv_pmos[vsat]
let margin_otasense  = @n.xbias.xmotasense.nsg13_lv_pmos[vsat]
let margin_otaref    = @n.xbias.xmotaref.nsg13_lv_pmos[vsat]
let margin_otamir    = @n.xbias.xmotamir.nsg13_lv_nmos[vsat]
let margin_otaout    = @n.xbias.xmotaout.nsg13_lv_nmos[vsat]
let margin_pass      = @n.xbias.xmpass.nsg13_lv_pmos[vsat]
let margin_ctle      = @n.xbias.xmctle.nsg13_lv_pmos[vsat]
let margin_la1       = @n.xbias.xmla1.nsg13_lv_pmos[vsat]
let margin_la2       = @n.xbias.xmla2.nsg13_lv_pmos[vsat]
let margin_la3       = @n.xbias.xmla3.nsg13_lv_pmos[vsat]
let margin_trim      = @n.xbias.xmtrim.nsg13_lv_pmos[vsat]
print margin_reference margin_mirror margin_casref margin_cascode margin_diode margin_output
print margin_otatail margin_otasense margin_otaref margin_otamir margin_otaout
print margin_pass margin_ctle margin_la1 margin_la2 margin_la3 margin_trim
let margins = vector(17)
let margins[0]  = margin_reference
let margins[1]  = margin_mirror
let margins[2]  = margin_casref
let margins[3]  = margin_cascode
let margins[4]  = margin_diode
let margins[5]  = margin_output
let margins[6]  = margin_otatail
let margins[7]  = margin_otasense
let margins[8]  = margin_otaref
let margins[9]  = margin_otamir
let margins[10] = margin_otaout
let margins[11] = margin_pass
let margins[12] = margin_ctle
let margins[13] = margin_la1
let margins[14] = margin_la2
let margins[15] = margin_la3
let margins[16] = margin_trim
let least_margin_v = vecmin(margins)
print least_margin_v

* Each output's target is 50 uA for the TIA and the law for the others.
set law = "$&law_ua"

* compliance over 0.3 to 0.8 V
dc vsweep 0.3 0.8 0.01
let deviation1 = vecmax(abs(i(vs1) / 50e-6 - 1))
let deviation2 = vecmax(abs(i(vs2) * 1e6 / $law - 1))
let deviation3 = vecmax(abs(i(vs3) * 1e6 / $law - 1))
let deviation4 = vecmax(abs(i(vs4) * 1e6 / $law - 1))
let deviation5 = vecmax(abs(i(vs5) * 1e6 / $law - 1))
let deviation6 = vecmax(abs(i(vs6) * 1e6 / $law - 1))
let worst = deviation1
if deviation2 gt worst
  let worst = deviation2
end
if deviation3 gt worst
  let worst = deviation3
end
if deviation4 gt worst
  let worst = deviation4
end
if deviation5 gt worst
  let worst = deviation5
end
if deviation6 gt worst
  let worst = deviation6
end
let worst_error_pct = worst * 100
let ib_tia_low_ua   = i(vs1)[0]  * 1e6
let ib_tia_high_ua  = i(vs1)[50] * 1e6
let ib_ctle_low_ua  = i(vs2)[0]  * 1e6
let ib_ctle_high_ua = i(vs2)[50] * 1e6
print ib_tia_low_ua ib_tia_high_ua ib_ctle_low_ua ib_ctle_high_ua worst_error_pct

* loop gain, series injection at the OTA's sense input
alter @v.xbias.vloop[acmag] = 1
alter @vkinject[acmag] = 1
ac dec 40 1 10g
let loop_known = -v(ky) / v(kx)
let loop_track = -v(xbias.vtrack) / v(xbias.vsense)
foreach name known track
  let gain_$name  = db(loop_$name)
  let phase_$name = cph(loop_$name) * 180 / pi
  meas ac unity_$name when gain_$name=0 fall=1
  meas ac crossing_$name find phase_$name at=unity_$name
end
let known_gain_db = gain_known[0]
let known_unity_hz = unity_known
let known_margin_deg = 180 + crossing_known
print known_gain_db known_unity_hz known_margin_deg
if abs(known_gain_db - 60) gt 0.05
  echo error: known loop reads $&known_gain_db dB against 60
end
if abs(known_unity_hz / 786.2e3 - 1) gt 0.01
  echo error: known loop reads unity at $&known_unity_hz Hz against 786.2 kHz
end
if abs(known_margin_deg - 51.90) gt 0.3
  echo error: known loop reads $&known_margin_deg degrees against 51.90
end
let loop_gain_db     = gain_track[0]
let unity_hz         = unity_track
let phase_margin_deg = 180 + crossing_track
print loop_gain_db unity_hz phase_margin_deg

* mismatch of the CTLE output from threshold and mobility sensitivities,
* with the kit's mismatch parameters (V um and um) over each device's area
op
set baseplot = $curplot
let base = i(vctle)
let threshold_nmos = 3.9e-3
let threshold_pmos = 2.2e-3
let mobility_nmos  = 5e-3
let mobility_pmos  = 3.3e-3
let variance = 0
* gate areas in um2, W L m
let area_xmdiode     = 160
let area_xmotatail   = 160
let area_xmotasense  = 10
let area_xmotaref    = 10
let area_xmpass      = 64
let area_xmctle      = 160
let area_xmreference = 200
let area_xmmirror    = 40
let area_xmcasref    = 200
let area_xmcascode   = 40
let area_xmotamir    = 48
let area_xmotaout    = 48
foreach dev xmdiode xmotatail xmotasense xmotaref xmpass xmctle
  alter @n.xbias.{$dev}.nsg13_lv_pmos[delvto] = 1m
  op
  let shifted = i(vctle)
  set shifted = "$&shifted"
  setplot $baseplot
  let shift_threshold = ($shifted / base - 1) / 1m
  alter @n.xbias.{$dev}.nsg13_lv_pmos[delvto] = 0
  alter @n.xbias.{$dev}.nsg13_lv_pmos[factuo] = 1.001
  op
  let shifted = i(vctle)
  set shifted = "$&shifted"
  setplot $baseplot
  let shift_mobility = ($shifted / base - 1) / 1m
  alter @n.xbias.{$dev}.nsg13_lv_pmos[factuo] = 1
  let variance = variance + (shift_threshold * threshold_pmos)^2 / area_$dev
  let variance = variance + (shift_mobility * mobility_pmos)^2 / area_$dev
end
foreach dev xmreference xmmirror xmcasref xmcascode xmotamir xmotaout
  alter @n.xbias.{$dev}.nsg13_lv_nmos[delvto] = 1m
  op
  let shifted = i(vctle)
  set shifted = "$&shifted"
  setplot $baseplot
  let shift_threshold = ($shifted / base - 1) / 1m
  alter @n.xbias.{$dev}.nsg13_lv_nmos[delvto] = 0
  alter @n.xbias.{$dev}.nsg13_lv_nmos[factuo] = 1.001
  op
  let shifted = i(vctle)
  set shifted = "$&shifted"
  setplot $baseplot
  let shift_mobility = ($shifted / base - 1) / 1m
  alter @n.xbias.{$dev}.nsg13_lv_nmos[factuo] = 1
  let variance = variance + (shift_threshold * threshold_nmos)^2 / area_$dev
  let variance = variance + (shift_mobility * mobility_nmos)^2 / area_$dev
end
let ctle_sigma_pct   = sqrt(variance) * 100
let ctle_3sigma_pct  = 3 * ctle_sigma_pct
print ctle_sigma_pct ctle_3sigma_pct

rusage all
.endc

.end
