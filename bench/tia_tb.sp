TIA operating point, transimpedance, bandwidth and input excursion
* ==============================================================================
* tia_tb.sp  TIA design bench with detector, wire, pads and CTLE
* ==============================================================================

.include bench/detector.sp
.include bench/bondwire.sp
.include spice/rxpad.sp
.include spice/tia.sp
.include spice/ctle.sp

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

vtia        vddtia    0         {vdd}
vrest       vdd       0         {vdd}
vhi         hi        0         {vdd}

* stand-ins for the bias block's outputs
ibtia       vdd       ibias     50u
ibctle      vdd       ibctle    50u

* ------------------------------------------------------------------------------
* detector, wire and pads
* ------------------------------------------------------------------------------

* Photocurrent in mA. The step source adds to the mean, so every analysis
* starts from the operating point at vmean.
vmean       photo     step      dc 0.0122
vstep       step      0         dc 0 pwl(0 0 1n 0 1.08n -0.1 20n -0.1 20.08n 0.1 40n 0.1)
xdetector   anode     vdd       photo     detector

* current across the junction, for the response of the TIA alone
iac         vdd       anode     dc 0 ac 1m

* Aggressor wires are open at the pad end, so only the victim's own
* inductance and the wire-to-wire capacitance act.
xwire       wirea     pada      anode     pad       wireb     padb      bondwire
rwirea      wirea     0         1meg
rwireb      wireb     0         1meg

xpad        pad       in        vddtia    0         rxpad
xpaddummy   paddummy  in_dummy  vddtia    0         rxpad

* ------------------------------------------------------------------------------
* TIA and its load
* ------------------------------------------------------------------------------

* Neighbour lanes at rest. Their cancelling capacitors and the runs that
* reach this pad load it, and this lane's capacitors end on their inputs,
* which are taken as ground here.
xneighboura pad       0         cap_cmim  w=1.75u   l=1.75u
xneighbourb pad       0         cap_cmim  w=1.75u   l=1.75u
cruna       pad       0         15f
crunb       pad       0         15f

xtia        in        in_dummy  0         0         outp      outn      vddtia    0         ibias     tia

* route to the CTLE, estimated
cwoutp      outp      0         10f
cwoutn      outn      0         10f

* CTLE at code 4, loaded as in the lane by about one LA stage
xctle       outp      outn      ctlep     ctlen     0 0 hi    vdd       0         ibctle    ctle
cctlep      ctlep     0         30f
cctlen      ctlen     0         30f

.control
set noaskquit
save all @n.xtia.xmcgmain.nsg13_lv_nmos[ids]

* operating point at the victim's PRBS mean
op
let vin_v        = v(in)
let vin_dummy_v  = v(in_dummy)
let outp_v       = v(outp)
let outn_v       = v(outn)
let icg_mean_ua  = @n.xtia.xmcgmain.nsg13_lv_nmos[ids] * 1e6
let icg_dummy_ua = @n.xtia.xmcgdummy.nsg13_lv_nmos[ids] * 1e6
let isupply_ma   = -i(vtia) * 1e3
let boost_load_v = v(vddtia) - v(xtia.regmain)
let cg_margin_v  = @n.xtia.xmcgmain.nsg13_lv_nmos[vsat]
let ibias_pin_v  = v(ibias)
print vin_v vin_dummy_v outp_v outn_v icg_mean_ua icg_dummy_ua isupply_ma
print boost_load_v cg_margin_v ibias_pin_v

* 222 uA steady in
alter vmean dc=0.222
op
let icg_222_ua   = @n.xtia.xmcgmain.nsg13_lv_nmos[ids] * 1e6
let vin_222_v    = v(in)
print icg_222_ua vin_222_v

* transimpedance, bandwidth and sink loop, current across the junction
alter vmean dc=0.0122
ac dec 40 100 20e9
let zt = mag(v(outp) - v(outn)) / 1m
let ztdb = db(zt)
let drain = db(mag(v(xtia.drainmain)))
meas ac zt100 find zt at=100e6
meas ac zt100db find ztdb at=100e6
meas ac drain100 find drain at=100e6
let limit = zt100db - 3
let drainlimit = drain100 - 3
meas ac bwhz when ztdb=limit fall=last
meas ac lowhz when ztdb=limit rise=1
meas ac loophz when drain=drainlimit rise=1
meas ac ztpeak max zt from=100e6 to=20e9
let zt_kohm = zt100 / 1e3
let bw_ghz = bwhz / 1e9
let peaking_db = db(ztpeak / zt100)
let low_khz = lowhz / 1e3
let loop_khz = loophz / 1e3
print zt_kohm bw_ghz peaking_db low_khz loop_khz

* sink loop at the aggressors' mean
alter vmean dc=0.122
ac dec 40 100 100e6
let drainagg = db(mag(v(xtia.drainmain)))
meas ac drainagg100 find drainagg at=100e6
let agglimit = drainagg100 - 3
meas ac loopagghz when drainagg=agglimit rise=1
let loop_agg_khz = loopagghz / 1e3
print loop_agg_khz

* aggressor steps, 122 to 22 to 222 uA
op
let vin_agg = v(in)
set vinagg = "$&vin_agg"
tran 2p 40n
let excursion = abs(v(in) - $vinagg)
let icg = @n.xtia.xmcgmain.nsg13_lv_nmos[ids]
meas tran excursionv max excursion from=0 to=40n
meas tran icgmin min icg from=0 to=40n
let excursion_mv = excursionv * 1e3
let icg_min_ua = icgmin * 1e6
print excursion_mv icg_min_ua
.endc

.end
