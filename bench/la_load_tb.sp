LA input capacitance, slicer load and planned load
.include spice/la_stage.sp
.include spice/trimdac.sp
.include spice/la.sp
.include spice/slicer.sp

* ==============================================================================
* la_load_tb.sp  loads seen by and presented by the LA
* ==============================================================================

vdd       vdd       0         {vdd}
vhigh     high      0         {vdd}

* ------------------------------------------------------------------------------
* stage input, loaded by the next stage
* ------------------------------------------------------------------------------

vcm       cm        0         0.9
vstagep   stagep    cm        dc 0 ac 0.5
vstagen   stagen    cm        dc 0 ac -0.5
ibstage1  vdd       ibstage1  50u
ibstage2  vdd       ibstage2  50u
xstage1   stagep stagen mid1p mid1n vdd 0 ibstage1 la_stage
xstage2   mid1p  mid1n  mid2p mid2n vdd 0 ibstage2 la_stage

* ------------------------------------------------------------------------------
* slicer input, clock held low (reset) and high (evaluation)
* ------------------------------------------------------------------------------

* 10 mV on the inputs so that the held-high copy settles to one decision
vresetp   resetp    cm        dc 0.005  ac 0.5
vresetn   resetn    cm        dc -0.005 ac -0.5
xreset    resetp resetn 0 qreset qbreset vdd 0 slicer

vevalp    evalp     cm        dc 0.005  ac 0.5
vevaln    evaln     cm        dc -0.005 ac -0.5
xeval     evalp evaln high qeval qbeval vdd 0 slicer

* ------------------------------------------------------------------------------
* LA on the planned slicer load
* ------------------------------------------------------------------------------

* four slicers at 10 fF an input and 15 fF of route
vdiff     diff      0         dc 0 ac 1
edrivep   drivep    cm        diff      0         0.5
edriven   driven    cm        diff      0         -0.5
rdrivep   drivep    inp       1k
rdriven   driven    inn       1k
ibla1     vdd       ibla1     50u
ibla2     vdd       ibla2     50u
ibla3     vdd       ibla3     50u
ibtrim    vdd       ibtrim    50u
xla       inp inn outp outn 0 0 0 0 0 0 0 0 high
+         vdd 0 ibla1 ibla2 ibla3 ibtrim la
cslicerp  outp      0         40f
cslicern  outn      0         40f
cwoutp    outp      0         15f
cwoutn    outn      0         15f

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
set noaskquit
op
ac lin 1 1e9 1e9
let stage_input_ff = 1e15 * imag(-i(vstagep)) / (2 * pi * 1e9 * 0.5)
let slicer_reset_ff = 1e15 * imag(-i(vresetp)) / (2 * pi * 1e9 * 0.5)
let slicer_evaluate_ff = 1e15 * imag(-i(vevalp)) / (2 * pi * 1e9 * 0.5)
echo "stage_input_ff = $&stage_input_ff"
echo "slicer_reset_ff = $&slicer_reset_ff"
echo "slicer_evaluate_ff = $&slicer_evaluate_ff"

ac dec 40 1e6 40e9
let gain3 = vdb(outp, outn) - vdb(xla.out2p, xla.out2n)
let gainla = vdb(outp, outn) - vdb(inp, inn)
meas ac dc3 find gain3 at=10e6
meas ac dcla find gainla at=10e6
meas ac atla find gainla at=1.25e9
let level3 = dc3 - 3
meas ac corner3 when gain3=level3 fall=1
let stage3_bw_planned_ghz = corner3 / 1e9
let la_loss_1g25_planned_db = dcla - atla
echo "stage3_bw_planned_ghz = $&stage3_bw_planned_ghz"
echo "la_loss_1g25_planned_db = $&la_loss_1g25_planned_db"
.endc

.end
