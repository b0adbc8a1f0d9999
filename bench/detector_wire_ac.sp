detector and bond-wire response into the TIA
* ==============================================================================
* detector_wire_ac.sp  detector, bond wire and TIA response
* ==============================================================================
*
* Two TIAs at the PRBS mean, each loaded by a CTLE at code 4. The first is fed
* by the bench detector through the victim bond wire, with both neighbours'
* wires, dark detectors and front ends in place. The second is fed by a
* current source at its pad with the junction's 150 fF, as in the TIA's own
* bandwidth bench. Both are normalised to 100 MHz.

.include bench/detector.sp
.include bench/bondwire.sp
.include bench/aggressor.sp
.include spice/rxpad.sp
.include spice/tia.sp
.include spice/ctle.sp

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

vtia        vddtia    0         {vdd}
vrest       vdd       0         {vdd}
vhi         hi        0         {vdd}
ibtia       vdd       ibias     50u
ibctle      vdd       ibctle    50u
ibtia2      vdd       ibias2    50u
ibctle2     vdd       ibctle2   50u

* ------------------------------------------------------------------------------
* detector and bond wires
* ------------------------------------------------------------------------------

* photo in volts is milliamps, 12.2 uA mean
vphoto      photo     0         dc 12.2m ac 1
xdetector   anode     vddtia    photo     detector
xdetectora  anode_a   vddtia    0         detector
xdetectorb  anode_b   vddtia    0         detector
xwires      anode_a   pad_a     anode     pad       anode_b   pad_b     bondwire
xaggressora pad_a     pad       vdd       0         aggressor
xaggressorb pad_b     pad       vdd       0         aggressor
crun0       pad       0         15f
crun1       pad_a     0         15f
crun2       pad       0         15f
crun3       pad_b     0         15f

xpad        pad       in        vddtia    0         rxpad
xpaddummy   paddummy  in_dummy  vddtia    0         rxpad
xtia        in        in_dummy  pad_a     pad_b     outp      outn      vddtia    0         ibias     tia
cwoutp      outp      0         10f
cwoutn      outn      0         10f
xctle       outp      outn      ctlep     ctlen     0 0 hi    vdd       0         ibctle    ctle
cctlep      ctlep     0         30f
cctlen      ctlen     0         30f

* ------------------------------------------------------------------------------
* current source at the pad
* ------------------------------------------------------------------------------

iphoto2     vddtia    pad2      dc 12.2u ac 1
cjunction2  pad2      vddtia    150f
xpad2       pad2      in2       vddtia    0         rxpad
xpaddummy2  paddummy2 in_dummy2 vddtia    0         rxpad
xneighboura pad2      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb pad2      0         cap_cmim  w=1.75u   l=1.75u
cruna       pad2      0         15f
crunb       pad2      0         15f
xtia2       in2       in_dummy2 0         0         outp2     outn2     vddtia    0         ibias2    tia
cwoutp2     outp2     0         10f
cwoutn2     outn2     0         10f
xctle2      outp2     outn2     ctlep2    ctlen2    0 0 hi    vdd       0         ibctle2   ctle
cctlep2     ctlep2    0         30f
cctlen2     ctlen2    0         30f

.control
set noaskquit
ac dec 40 10e6 10e9
* volts per milliamp against volts per amp
let wire = mag(v(outp) - v(outn)) * 1e3
let source = mag(v(outp2) - v(outn2))
meas ac wire100 find wire at=100e6
meas ac source100 find source at=100e6
let with_wire = wire / wire100
let at_pad = source / source100
let with_wire_db = db(with_wire)
let at_pad_db = db(at_pad)
meas ac with_wire_125 find with_wire_db at=1.25e9
meas ac at_pad_125 find at_pad_db at=1.25e9
echo "with_wire_db_at_1g25 = $&with_wire_125"
echo "at_pad_db_at_1g25 = $&at_pad_125"
set wr_singlescale
set wr_vecnames
wrdata detector_wire_ac.txt with_wire at_pad
.endc

.end
