rufrx input-referred noise, TIA and CTLE at code 4
* ==============================================================================
* noise.sp  input-referred noise of the front end at code 4
* ==============================================================================

.include spice/rxpad.sp
.include spice/tia.sp
.include spice/ctle.sp
.include spice/la_stage.sp
.include spice/trimdac.sp
.include spice/bias.sp
.include spice/slicer.sp
.include spice/la.sp
.include spice/afe.sp
.include bench/detector.sp
.include bench/bondwire.sp
.include bench/aggressor.sp

* KLU breaks .noise, so this deck runs on the sparse solver
.options sparse

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------

vdd          vdd        0          {vdd}
vdd_a        vdd_a      0          {vdd}
vdd_b        vdd_b      0          {vdd}
vlogic       logic      0          {vdd}
vcathode     cathode    0          {vdd}
iiref        vdd        iref       50u

* ------------------------------------------------------------------------------
* detectors, bond wires and aggressors
* ------------------------------------------------------------------------------

* v(photo) is the photocurrent in mA, held at the PRBS mean. PRBS7 at 2.2 to
* 22.2 uA gives 12.28 uA, PRBS9 and PRBS15 at ten times that current give
* 122.2 and 122.0 uA.
vphoto_v     photo_v    0          dc 0.0122787
vphoto_a     photo_a    0          dc 0.1222153
vphoto_b     photo_b    0          dc 0.1220031

xdetector_v  anode_v    cathode    photo_v    detector
xdetector_a  anode_a    cathode    photo_a    detector
xdetector_b  anode_b    cathode    photo_b    detector
xwires       anode_a    pad_a      anode_v    pd_in      anode_b    pad_b      bondwire
xaggressor_a pad_a      pd_in      vdd_a      0          aggressor
xaggressor_b pad_b      pd_in      vdd_b      0          aggressor

* runs between lanes, estimated as in the lane decks
crun0        pd_in      0          15f
crun1        pad_a      0          15f
crun2        pd_in      0          15f
crun3        pad_b      0          15f

* test current across the victim junction, in the photocurrent's direction
iac          cathode    anode_v    dc 0 ac 1

* ------------------------------------------------------------------------------
* front end, code 4 and trim 256
* ------------------------------------------------------------------------------

xbias        iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd 0 bias
xafe         pd_in pd_dummy pad_a pad_b 0 0 logic 0 0 0 0 0 0 0 0 logic
+            slicer_inp slicer_inn vdd 0 ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim afe

* The clocks are held low through 100 Ohm, so the slicers sit in precharge and
* load the LA with their input pairs.
rclock       clk        0          100
xslicer0     slicer_inp slicer_inn clk        bit0       bitb0      vdd 0 slicer
xslicer1     slicer_inp slicer_inn clk        bit1       bitb1      vdd 0 slicer
xslicer2     slicer_inp slicer_inn clk        bit2       bitb2      vdd 0 slicer
xslicer3     slicer_inp slicer_inn clk        bit3       bitb3      vdd 0 slicer

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
op

* transimpedance at 100 MHz
ac lin 1 100meg 100meg
let zt = mag(v(xafe.ctle_outp) - v(xafe.ctle_outn))
let zt_tia = mag(v(xafe.tia_outp) - v(xafe.tia_outn))
let transimpedance_kohm = zt / 1000
set acplot = $curplot
echo "transimpedance_kohm = $&transimpedance_kohm"

* A dec sweep from 1 MHz ends on its last point below 1.75 GHz (1.68 GHz at 40
* a decade) and drops the densest part of the band, so the sweeps are linear in
* 1 MHz steps. The spectra are integrated here by trapezoids, because the
* integral of ngspice turns to NaN when a device term has no path to the
* output, as an LA resistor has to the TIA outputs at ss.

* noise at the CTLE output
noise v(xafe.ctle_outp, xafe.ctle_outn) iac lin 1750 1meg 1.75g
let psd = noise1.onoise_spectrum ^ 2
let step = noise1.frequency[1] - noise1.frequency[0]
let last = length(psd) - 1
let output_noise_uv = sqrt((mean(psd) * length(psd) - (psd[0] + psd[last]) / 2) * step) * 1e6
let input_noise_na = output_noise_uv / {$acplot}.zt * 1e3
echo "output_noise_uv = $&output_noise_uv"
echo "input_noise_na = $&input_noise_na"

* TIA share, at its own outputs
noise v(xafe.tia_outp, xafe.tia_outn) iac lin 1750 1meg 1.75g
let psd = noise3.onoise_spectrum ^ 2
let step = noise3.frequency[1] - noise3.frequency[0]
let last = length(psd) - 1
let tia_noise_na = sqrt((mean(psd) * length(psd) - (psd[0] + psd[last]) / 2) * step) / {$acplot}.zt_tia * 1e9
echo "tia_noise_na = $&tia_noise_na"

* device terms at the CTLE output, for the breakdown
noise v(xafe.ctle_outp, xafe.ctle_outn) iac lin 1750 1meg 1.75g 1750
set filetype = ascii
write noise_terms.raw all
.endc

.end
