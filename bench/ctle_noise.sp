CTLE output noise at code 4
* ==============================================================================
* ctle_noise.sp  CTLE noise at code 4, referred to the photocurrent
* ==============================================================================

.include spice/ctle.sp
.include spice/la_stage.sp

.options sparse

.param vincm = 0.8

* ------------------------------------------------------------------------------
* supply, code 4 and TIA
* ------------------------------------------------------------------------------

vdd       vdd      0        {vdd}
vhi       hi       0        {vdd}
vlo       lo       0        0

* The 300 Ohm followers are noiseless here because the TIA noise is counted
* in its own budget.
vtp       tp       0        dc {vincm} ac 1
vtn       tn       0        dc {vincm}
rtp       tp       inp      300 noisy=0
rtn       tn       inn      300 noisy=0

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
ac lin 1 100meg 100meg
let gain = mag(v(outp) - v(outn))
set gainplot = $curplot

* TIA transimpedance in Ohm
let transimpedance = 2500

noise v(outp, outn) vtp dec 20 1meg 1.75g
setplot noise2
let output = onoise_total * 1e6
let referred = onoise_total / ({$gainplot}.gain * {$gainplot}.transimpedance) * 1e9
echo "ctle_noise_out_uvrms_code4 = $&output"
echo "ctle_noise_in_narms_code4 = $&referred"
.endc

.end
