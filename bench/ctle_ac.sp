CTLE boost at every code
* ==============================================================================
* ctle_ac.sp  CTLE boost, DC gain and bandwidth at all codes
* ==============================================================================

.include spice/ctle.sp
.include spice/la_stage.sp

.param vincm = 0.8

* ------------------------------------------------------------------------------
* supply, code levels and TIA
* ------------------------------------------------------------------------------

vdd       vdd       0         {vdd}
vhi       hi        0         {vdd}
vlo       lo        0         0

* vdd pin current of the code 0 CTLE, without the 50 uA of its bias pin
vsupply   vdd       vdd0      0

* TIA outputs behind 300 Ohm followers. The signal is on the main side only,
* as in the lane, so the pair also sees half of it as common mode.
vtp       tp        0         dc {vincm} ac 1
vtn       tn        0         dc {vincm}

* ------------------------------------------------------------------------------
* one CTLE per code, each loaded by a first LA stage
* ------------------------------------------------------------------------------

* 30 fF on each LA output stands in for the second stage.

* code 0
rtp0      tp        inp0      300
rtn0      tn        inn0      300
ib0       vdd       ib0       50u
x0        inp0      inn0      outp0     outn0     lo lo lo  vdd0      0         ib0       ctle
ibla0     vdd       ibla0     50u
xla0      outp0     outn0     lap0      lan0      vdd       0         ibla0     la_stage
clap0     lap0      0         30f
clan0     lan0      0         30f

* code 1
rtp1      tp        inp1      300
rtn1      tn        inn1      300
ib1       vdd       ib1       50u
x1        inp1      inn1      outp1     outn1     hi lo lo  vdd       0         ib1       ctle
ibla1     vdd       ibla1     50u
xla1      outp1     outn1     lap1      lan1      vdd       0         ibla1     la_stage
clap1     lap1      0         30f
clan1     lan1      0         30f

* code 2
rtp2      tp        inp2      300
rtn2      tn        inn2      300
ib2       vdd       ib2       50u
x2        inp2      inn2      outp2     outn2     lo hi lo  vdd       0         ib2       ctle
ibla2     vdd       ibla2     50u
xla2      outp2     outn2     lap2      lan2      vdd       0         ibla2     la_stage
clap2     lap2      0         30f
clan2     lan2      0         30f

* code 3
rtp3      tp        inp3      300
rtn3      tn        inn3      300
ib3       vdd       ib3       50u
x3        inp3      inn3      outp3     outn3     hi hi lo  vdd       0         ib3       ctle
ibla3     vdd       ibla3     50u
xla3      outp3     outn3     lap3      lan3      vdd       0         ibla3     la_stage
clap3     lap3      0         30f
clan3     lan3      0         30f

* code 4
rtp4      tp        inp4      300
rtn4      tn        inn4      300
ib4       vdd       ib4       50u
x4        inp4      inn4      outp4     outn4     lo lo hi  vdd       0         ib4       ctle
ibla4     vdd       ibla4     50u
xla4      outp4     outn4     lap4      lan4      vdd       0         ibla4     la_stage
clap4     lap4      0         30f
clan4     lan4      0         30f

* code 5
rtp5      tp        inp5      300
rtn5      tn        inn5      300
ib5       vdd       ib5       50u
x5        inp5      inn5      outp5     outn5     hi lo hi  vdd       0         ib5       ctle
ibla5     vdd       ibla5     50u
xla5      outp5     outn5     lap5      lan5      vdd       0         ibla5     la_stage
clap5     lap5      0         30f
clan5     lan5      0         30f

* code 6
rtp6      tp        inp6      300
rtn6      tn        inn6      300
ib6       vdd       ib6       50u
x6        inp6      inn6      outp6     outn6     lo hi hi  vdd       0         ib6       ctle
ibla6     vdd       ibla6     50u
xla6      outp6     outn6     lap6      lan6      vdd       0         ibla6     la_stage
clap6     lap6      0         30f
clan6     lan6      0         30f

* code 7
rtp7      tp        inp7      300
rtn7      tn        inn7      300
ib7       vdd       ib7       50u
x7        inp7      inn7      outp7     outn7     hi hi hi  vdd       0         ib7       ctle
ibla7     vdd       ibla7     50u
xla7      outp7     outn7     lap7      lan7      vdd       0         ibla7     la_stage
clap7     lap7      0         30f
clan7     lan7      0         30f
* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

* Boost is the gain at 1.25 GHz over the gain at 1 kHz, both from the TIA
* source voltage to outp - outn.
.control
op
let outcm = (v(outp0) + v(outn0)) / 2
let supply = i(vsupply) * 1000
echo "output_cm_v = $&outcm"
echo "supply_ma = $&supply"

* gain near DC
ac lin 1 1k 1k
let low = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let low[$k] = db(v(outp$k) - v(outn$k))
end
set lowplot = $curplot

* gain at 1.25 GHz
ac lin 1 1.25g 1.25g
let boost = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let boost[$k] = db(v(outp$k) - v(outn$k)) - {$lowplot}.low[$k]
  let value = boost[$k]
  echo "boost_db_code$k = $&value"
end
let lowest = boost[0]
let highest = boost[7]
echo "boost_min_db = $&lowest"
echo "boost_max_db = $&highest"

* a code whose boost is not above the one below it
let reversals = 0
foreach k 1 2 3 4 5 6 7
  if boost[$k] <= boost[$k - 1]
    let reversals = reversals + 1
  end
end
echo "boost_reversals = $&reversals"

let gain0 = {$lowplot}.low[0]
let gain7 = {$lowplot}.low[7]
echo "dc_gain_db_code0 = $&gain0"
echo "dc_gain_db_code7 = $&gain7"

* -3 dB bandwidth at code 0
ac dec 40 1meg 20g
let gain = db(v(outp0) - v(outn0))
let limit = {$lowplot}.low[0] - 3
meas ac bandwidth_hz_code0 when gain = limit fall=1

* CPU time, read by the bench's post script
rusage all
.endc

.end
