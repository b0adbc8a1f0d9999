TIA bandwidth with pad, ESD and junction capacitance at its input
* ==============================================================================
* tia_bw.sp  TIA bandwidth at the PRBS mean
* ==============================================================================
*
* Prints the -3 dB bandwidth of the differential transimpedance from a current
* source at the pad, which carries the 150 fF junction, to outp - outn. The
* rxpad brings the input to 350 fF before the TIA's own wiring. The source holds
* the PRBS mean of 12.2 uA, and the bandwidth is taken against 100 MHz.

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
* input, pads and TIA
* ------------------------------------------------------------------------------

iphoto      vddtia    pad       dc 12.2u ac 1
cjunction   pad       vddtia    150f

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

* ------------------------------------------------------------------------------
* load
* ------------------------------------------------------------------------------

* route to the CTLE, estimated
cwoutp      outp      0         10f
cwoutn      outn      0         10f

* CTLE at code 4, loaded by about one LA stage
xctle       outp      outn      ctlep     ctlen     0 0 hi    vdd       0         ibctle    ctle
cctlep      ctlep     0         30f
cctlen      ctlen     0         30f

.control
set noaskquit
ac dec 40 10e6 20e9
let ztdb = db(mag(v(outp) - v(outn)))
meas ac zt100db find ztdb at=100e6
let limit = zt100db - 3
meas ac bwhz when ztdb=limit fall=last
let bandwidth_ghz = bwhz / 1e9
let transimpedance_kohm = 10^(zt100db / 20) / 1e3
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "transimpedance_kohm = $&transimpedance_kohm"

* CPU time, read by the bench's post script
rusage all
.endc

.end
