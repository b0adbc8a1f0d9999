LA stage input capacitance and slicer load
* ==============================================================================
* la_load_tb.sp  loads seen by and presented by the LA
* ==============================================================================

.include spice/la_stage.sp
.include spice/bias.sp
.include spice/slicer.sp

vdd       vdd       0         {vdd}
vhigh     high      0         {vdd}
vcm       cm        0         0.9

* Each stage takes its pin of the bias block, 50 uA at ss, as in la.
iref      high      iref      50u
xbias     iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim high 0 bias
xmloadtia  ib_tia   ib_tia    0  0 sg13_lv_nmos w=2u l=1u
xmloadctle ib_ctle  ib_ctle   0  0 sg13_lv_nmos w=2u l=1u
xmloadtrim ib_trim  ib_trim   0  0 sg13_lv_nmos w=2u l=1u

* ------------------------------------------------------------------------------
* unit stage input, loaded by a unit stage
* ------------------------------------------------------------------------------

vstagep   stagep    cm        dc 0 ac 0.5
vstagen   stagen    cm        dc 0 ac -0.5
xstage1   stagep stagen mid1p mid1n vdd 0 ib_la1 la_stage
xstage2   mid1p  mid1n  mid2p mid2n vdd 0 ib_la2 la_stage

* ------------------------------------------------------------------------------
* last stage input, loaded by four slicers
* ------------------------------------------------------------------------------

* Sized as stage 3 in la, which must be kept in step. Two of the four slicers
* evaluate, as between clock edges, and 10 mV at the input settles them.
vlastp    lastp     cm        dc 0.005  ac 0.5
vlastn    lastn     cm        dc -0.005 ac -0.5
xlast     lastp lastn lastoutp lastoutn vdd 0 ib_la3 la_stage scale=3 neutral=1.6
xlastslicer0 lastoutp lastoutn high q0 qb0 vdd 0 slicer
xlastslicer1 lastoutp lastoutn high q1 qb1 vdd 0 slicer
xlastslicer2 lastoutp lastoutn 0    q2 qb2 vdd 0 slicer
xlastslicer3 lastoutp lastoutn 0    q3 qb3 vdd 0 slicer
cwlastp   lastoutp  0         15f
cwlastn   lastoutn  0         15f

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
* measurements
* ------------------------------------------------------------------------------

.control
set noaskquit
op
ac lin 1 1e9 1e9
let stage_input_ff = 1e15 * imag(-i(vstagep)) / (2 * pi * 1e9 * 0.5)
let last_stage_input_ff = 1e15 * imag(-i(vlastp)) / (2 * pi * 1e9 * 0.5)
let last_stage_input_us = 1e6 * real(-i(vlastp)) / 0.5
let slicer_reset_ff = 1e15 * imag(-i(vresetp)) / (2 * pi * 1e9 * 0.5)
let slicer_evaluate_ff = 1e15 * imag(-i(vevalp)) / (2 * pi * 1e9 * 0.5)
let slicer_load_ff = 2 * slicer_reset_ff + 2 * slicer_evaluate_ff
echo "stage_input_ff = $&stage_input_ff"
echo "last_stage_input_ff = $&last_stage_input_ff"
echo "last_stage_input_us = $&last_stage_input_us"
echo "slicer_reset_ff = $&slicer_reset_ff"
echo "slicer_evaluate_ff = $&slicer_evaluate_ff"
echo "slicer_load_ff = $&slicer_load_ff"
.endc

.end
