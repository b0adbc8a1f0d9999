TIA input-referred noise at its outputs, both halves
* ==============================================================================
* tia_noise.sp  TIA input-referred noise, 1 MHz to 1.75 GHz
* ==============================================================================

.include bench/detector.sp
.include bench/bondwire.sp
.include spice/rxpad.sp
.include spice/tia.sp
.include spice/ctle.sp

* KLU breaks .noise, so this deck runs on the sparse solver
.options sparse

* ------------------------------------------------------------------------------
* supplies, bias, detector and load, as in tia_tb.sp
* ------------------------------------------------------------------------------

vtia        vddtia    0         {vdd}
vrest       vdd       0         {vdd}
vhi         hi        0         {vdd}
ibtia       vdd       ibias     50u
ibctle      vdd       ibctle    50u

vmean       photo     0         dc 0.0122
xdetector   anode     vdd       photo     detector
iac         vdd       anode     dc 0 ac 1m

xwire       wirea     pada      anode     pad       wireb     padb      bondwire
rwirea      wirea     0         1meg
rwireb      wireb     0         1meg
xpad        pad       in        vddtia    0         rxpad
xpaddummy   paddummy  in_dummy  vddtia    0         rxpad

* Neighbour lanes at rest. Their cancelling capacitors and the runs that
* reach this pad load it, and this lane's capacitors end on their inputs,
* which are taken as ground here.
xneighboura pad       0         cap_cmim  w=1.75u   l=1.75u
xneighbourb pad       0         cap_cmim  w=1.75u   l=1.75u
cruna       pad       0         15f
crunb       pad       0         15f

xtia        in        in_dummy  0         0         outp      outn      vddtia    0         ibias     tia
cwoutp      outp      0         10f
cwoutn      outn      0         10f
xctle       outp      outn      ctlep     ctlen     0 0 hi    vdd       0         ibctle    ctle
cctlep      ctlep     0         30f
cctlen      ctlen     0         30f

.control
set noaskquit

* transimpedance at 100 MHz
op
ac lin 1 100e6 100e6
let ztv = mag(v(outp) - v(outn)) / 1m
set zt = "$&ztv"

* output noise, integrated over the band
noise v(outp,outn) iac dec 20 1e6 1.75e9
setplot noise2
let scale = 1e9 / $zt
let tia_noise_narms = onoise_total * scale
print tia_noise_narms
.endc

.end
