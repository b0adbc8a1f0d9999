CTLE common-mode loop step
* ==============================================================================
* ctle_cmstep.sp  common-mode loop settling after an input step
* ==============================================================================

.include spice/ctle.sp
.include spice/la_stage.sp

* ------------------------------------------------------------------------------
* supply, code 4 and TIA
* ------------------------------------------------------------------------------

vdd       vdd      0        {vdd}
vhi       hi       0        {vdd}
vlo       lo       0        0

* Both TIA outputs step by 100 mV, so only the common-mode loop responds.
vtp       tp       0        pwl (0 0.75 10n 0.75 10.05n 0.85)
vtn       tn       0        pwl (0 0.75 10n 0.75 10.05n 0.85)
rtp       tp       inp      300
rtn       tn       inn      300

* ------------------------------------------------------------------------------
* CTLE at code 4 and the first LA stage
* ------------------------------------------------------------------------------

* 30 fF on each LA output stands in for the second stage.

ib        vdd      ib       50u
xctle     inp      inn      outp     outn     lo lo hi  vdd  0  ib  ctle
ibla      vdd      ibla     50u
xla       outp     outn     lap      lan      vdd  0  ibla  la_stage
clap      lap      0        30f
clan      lan      0        30f

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
tran 5p 60n
linearize
let outcm = (v(outp) + v(outn)) / 2
meas tran cm_before find outcm at=9.9n
meas tran cm_after find outcm at=59n
meas tran cm_dip min outcm from=10n to=59n
meas tran cm_peak max outcm from=11n to=59n

* settled from the last sample more than 2 mV away from the final value
let index = length(outcm) - 1
while abs(outcm[index] - cm_after) <= 2e-3
  let index = index - 1
end
let settle = (time[index] - 10e-9) * 1e9
echo "cm_settle_ns = $&settle"
.endc

.end
