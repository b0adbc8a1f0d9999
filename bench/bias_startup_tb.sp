* bias start-up bench

* ==============================================================================
* bias_startup_tb.sp  supply-ramp start-up of bias into its receiving blocks
* ==============================================================================

.include spice/bias.sp

.param fast = 1u
.param slow = 100u

* ------------------------------------------------------------------------------
* receiving blocks
* ------------------------------------------------------------------------------

* Each pin carries its block's bias diode and the gates that share it, so the
* pin charges as in the lane. The copies' drains sit on the supply.
.subckt tiapin pin vdd
xmbias      pin pin 0 0 sg13_lv_nmos w=20u  l=1u   ng=4
xmbiascopy  vdd pin 0 0 sg13_lv_nmos w=20u  l=1u   ng=4
xmsinkdummy vdd pin 0 0 sg13_lv_nmos w=2u   l=1u   ng=1
xmotatail   vdd pin 0 0 sg13_lv_nmos w=0.4u l=1u   ng=1
.ends tiapin

.subckt ctlepin pin vdd
xmbias      pin pin 0 0 sg13_lv_nmos w=10u  l=0.5u ng=2
xmtails     vdd pin 0 0 sg13_lv_nmos w=230u l=0.5u ng=46 m=2
xmbleedsink vdd pin 0 0 sg13_lv_nmos w=10u  l=0.5u ng=2
xmotatail   vdd pin 0 0 sg13_lv_nmos w=5u   l=0.5u ng=1
.ends ctlepin

.subckt stagepin pin vdd scale=1
xmbias      pin pin 0 0 sg13_lv_nmos w=10u  l=0.5u ng=2
xmtail      vdd pin 0 0 sg13_lv_nmos w=40u  l=0.5u ng=8 m={scale}
xmotatail   vdd pin 0 0 sg13_lv_nmos w=4u   l=0.5u ng=1
.ends stagepin

* every cell of the DAC, 511 units and the extra one
.subckt trimpin pin vdd
xmbias      pin pin 0 0 sg13_lv_nmos w=0.5u l=10u  m=160
xmcells     vdd pin 0 0 sg13_lv_nmos w=0.5u l=10u  m=512
.ends trimpin

* ------------------------------------------------------------------------------
* block under a supply ramp
* ------------------------------------------------------------------------------

* The reference current follows the supply and loses its compliance as its
* node nears the supply, as a real source does.
.subckt ramped iref tia ctle la1 la2 la3 trim vdd
biref vdd iref i = 50u * min(v(vdd) / {vdd}, 1) * (1 - exp(-max(v(vdd, iref), 0) / 30m))
xbias iref tia ctle la1 la2 la3 trim vdd 0 bias
.ends ramped

* The op uses the dc value, the transient the ramp.
vfast supplyfast 0 dc {vdd} pwl(0 0 {fast} {vdd})
xfast ireffast tiafast ctlefast la1fast la2fast la3fast trimfast supplyfast ramped

vout_tia  tiafast  pfast_tia  0
vout_ctle ctlefast pfast_ctle 0
vout_la1  la1fast  pfast_la1  0
vout_la2  la2fast  pfast_la2  0
vout_la3  la3fast  pfast_la3  0
vout_trim trimfast pfast_trim 0
xlfast_tia  pfast_tia  supplyfast tiapin
xlfast_ctle pfast_ctle supplyfast ctlepin
xlfast_la1  pfast_la1  supplyfast stagepin
xlfast_la2  pfast_la2  supplyfast stagepin
xlfast_la3  pfast_la3  supplyfast stagepin scale=3
xlfast_trim pfast_trim supplyfast trimpin

vslow supplyslow 0 dc {vdd} pwl(0 0 {slow} {vdd})
xslow irefslow tiaslow ctleslow la1slow la2slow la3slow trimslow supplyslow ramped

vout_slow_tia  tiaslow  pslow_tia  0
vout_slow_ctle ctleslow pslow_ctle 0
vout_slow_la1  la1slow  pslow_la1  0
vout_slow_la2  la2slow  pslow_la2  0
vout_slow_la3  la3slow  pslow_la3  0
vout_slow_trim trimslow pslow_trim 0
xlslow_tia  pslow_tia  supplyslow tiapin
xlslow_ctle pslow_ctle supplyslow ctlepin
xlslow_la1  pslow_la1  supplyslow stagepin
xlslow_la2  pslow_la2  supplyslow stagepin
xlslow_la3  pslow_la3  supplyslow stagepin scale=3
xlslow_trim pslow_trim supplyslow trimpin

* ------------------------------------------------------------------------------
* known outputs
* ------------------------------------------------------------------------------

* Check the measurement. Both rise as 1 - exp(-t / 1 us), so the good one
* reaches 95% of its 50 uA at 2995.7 ns. The low one settles at 40 uA, 20%
* under its 50 uA target, and must be counted as a failure.
vknown     knownrise 0 dc 1 pwl(0 0 1n 1)
rknown     knownrise knownlag 1k
cknown     knownlag 0 1n
gfast_good 0 kgood knownlag 0 50u
vout_good kgood 0 0
gfast_low  0 klow  knownlag 0 40u
vout_low  klow 0 0

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

* targets at the full supply, the law taken from the rppd as in the
* bias bench, r_ss being r_track_kohm of that bench at ss
op
let r_ss     = 14212
let r_fast   = abs(@n.xfast.xbias.xrtrack.nr1[v] / @n.xfast.xbias.xrtrack.nr1[ibody])
let r_slow   = abs(@n.xslow.xbias.xrtrack.nr1[v] / @n.xslow.xbias.xrtrack.nr1[ibody])
let law_fast = 50 * (v(supplyfast) / 1.14) * r_ss / r_fast
let law_slow = 50 * (v(supplyslow) / 1.14) * r_ss / r_slow
* An output starts when it first reaches 95% of its final value, within
* 20 us of the end of its ramp, and its final value lies within 10% of its
* target. The first condition alone passes a latched loop.
option noinit
tran 5n 121u 0 10n
let law_fast = op1.law_fast
let law_slow = op1.law_slow
foreach output ctle la1 la2 la3 trim
  let target_$output      = law_fast
  let target_slow_$output = law_slow
  let limit_$output       = 20u
  let limit_slow_$output  = 120u
end
let target_tia      = 50
let target_slow_tia = 50
let limit_tia       = 20u
let limit_slow_tia  = 120u
let target_good     = 50
let target_low      = 50
let limit_good      = 20u
let limit_low       = 20u

foreach output good low tia ctle la1 la2 la3 trim slow_tia slow_ctle slow_la1 slow_la2 slow_la3 slow_trim
  meas tran final_$output find i(vout_$output) at=121u > /dev/null
  let final_ua_$output = final_$output * 1e6
  let ratio = final_ua_$output / target_$output
  let failed_$output = 1
  if abs(ratio - 1) le 0.1
    let threshold = 0.95 * final_$output
    meas tran reach_$output when i(vout_$output)=$&threshold rise=1 > /dev/null
    if reach_$output le limit_$output
      let failed_$output = 0
    end
  end
  if failed_$output eq 0
    let startup_ns_$output = reach_$output * 1e9
    print startup_ns_$output final_ua_$output
  else
    echo startup_ns_$output = never
    print final_ua_$output
  end
end

let startup_failures = 0
foreach output tia ctle la1 la2 la3 trim slow_tia slow_ctle slow_la1 slow_la2 slow_la3 slow_trim
  let startup_failures = startup_failures + failed_$output
end
* A known output read wrongly counts as a failure too, so that a broken
* measurement cannot pass the row.
if failed_good ne 0 or failed_low ne 1
  echo error: known outputs read failed $&failed_good and $&failed_low against 0 and 1
  let startup_failures = startup_failures + 1
end
if abs(startup_ns_good / 2995.7 - 1) gt 0.01
  echo error: known output reads $&startup_ns_good ns against 2995.7
  let startup_failures = startup_failures + 1
end
print startup_failures

rusage all
.endc

.end
