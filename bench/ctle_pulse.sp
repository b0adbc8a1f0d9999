CTLE pulse response behind the detector
* ==============================================================================
* ctle_pulse.sp  one-bit pulse through detector, TIA pole and CTLE
* ==============================================================================

.include bench/detector.sp
.include spice/ctle.sp
.include spice/la_stage.sp

.param vincm = 0.8

* ------------------------------------------------------------------------------
* supply and code levels
* ------------------------------------------------------------------------------

vdd       vdd      0        {vdd}
vhi       hi       0        {vdd}
vlo       lo       0        0

* ------------------------------------------------------------------------------
* detector and TIA stand-in
* ------------------------------------------------------------------------------

* one 400 ps bit of 20 uA on a 2.2 uA floor, 50 ps 20-80 % edges, in mA as volts
vphoto    photo    0        ac 1m pwl (0 2.2m 1n 2.2m 1.083n 22.2m 1.4n 22.2m 1.483n 2.2m)
xdetector anode    0        photo    detector
vsense    anode    0        0

* The TIA stand-in is a 2.5 kOhm transimpedance behind a single 1 GHz pole,
* sitting on the CTLE input common mode.
htia      tiaraw   0        vsense   2.5k
rpole     tiaraw   tiapole  1k
cpole     tiapole  0        159.2f
etia      tpx      0        tiapole  0        1
vmean     tp       tpx      {vincm}
vtn       tn       0        {vincm}

* ------------------------------------------------------------------------------
* one CTLE per code, each loaded by a first LA stage
* ------------------------------------------------------------------------------

* 30 fF on each LA output stands in for the second stage.

* code 0
rtp0      tp        inp0      300
rtn0      tn        inn0      300
ib0       vdd       ib0       50u
x0        inp0      inn0      outp0     outn0     lo lo lo  vdd       0         ib0       ctle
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

* The loss of detector and TIA at 1.25 GHz, and what is left of it behind
* each code, both against 10 MHz.
.control
ac lin 1 10meg 10meg
let chainlow = db(v(tiapole))
let low = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let low[$k] = db(v(outp$k) - v(outn$k))
end
set lowplot = $curplot
ac lin 1 1.25g 1.25g
let loss = {$lowplot}.chainlow - db(v(tiapole))
echo "chain_loss_db = $&loss"
foreach k 0 1 2 3 4 5 6 7
  let residual = db(v(outp$k) - v(outn$k)) - {$lowplot}.low[$k]
  echo "residual_db_code$k = $&residual"
end

* The inner eye is estimated from the pulse response as the main cursor less
* the sum of the others, from one bit before to eight bits after the peak.
tran 2p 6n
linearize
let step = 2p
let bit = 400p
foreach k 0 1 2 3 4 5 6 7
  let pulse = v(outp$k) - v(outn$k)
  let pulse = pulse - pulse[0]
  let peak = vecmax(pulse)
  let index = 0
  while pulse[index] < peak
    let index = index + 1
  end
  let isi = 0
  let cursor = -1
  while cursor <= 8
    if cursor <> 0
      let at = index + cursor * bit / step
      let isi = isi + abs(pulse[at])
    end
    let cursor = cursor + 1
  end
  let main = peak * 1000
  let eye = (peak - isi) * 1000
  echo "main_mv_code$k = $&main"
  echo "eye_mv_code$k = $&eye"
end
.endc

.end
