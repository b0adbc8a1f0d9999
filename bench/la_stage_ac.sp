LA stage gain and input admittance from 10 MHz to 10 GHz
* ==============================================================================
* la_stage_ac.sp  stage gains and loads of the limiting amplifier
* ==============================================================================

.include spice/la_stage.sp
.include spice/trimdac.sp
.include spice/bias.sp
.include spice/slicer.sp

.options sparse
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------

vdd       vdd       0         {vdd}
vbench    bench     0         {vdd}

iref      bench     iref      50u
xbias     iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim bench 0 bias
xmloadtia  ib_tia   ib_tia    0  0 sg13_lv_nmos w=2u l=1u
xmloadctle ib_ctle  ib_ctle   0  0 sg13_lv_nmos w=2u l=1u

* ------------------------------------------------------------------------------
* driver
* ------------------------------------------------------------------------------

* CTLE output, 1 kOhm a side. 2 mV at the input settles the two evaluating
* slicers to one decision.
vcm       cm        0         0.9
vdiff     diff      0         dc 0.002 ac 1
edrivep   drivep    cm        diff      0         0.5
edriven   driven    cm        diff      0         -0.5
rdrivep   drivep    inp       1k
rdriven   driven    inn       1k

* ------------------------------------------------------------------------------
* stages
* ------------------------------------------------------------------------------

* The chain is that of la, which must be kept in step. A 0 V source ahead of
* each stage input gives the current that the stage draws from its driver.
vtrim0    trim0     0         0
vtrim1    trim1     0         0
vtrim2    trim2     0         0
vtrim3    trim3     0         0
vtrim4    trim4     0         0
vtrim5    trim5     0         0
vtrim6    trim6     0         0
vtrim7    trim7     0         0
vtrim8    trim8     0         {vdd}

vsense1p  inp       in1p      0
vsense1n  inn       in1n      0
xstage1   in1p      in1n      out1p     out1n     vdd 0 ib_la1 la_stage

vsense2p  out1p     in2p      0
vsense2n  out1n     in2n      0
xstage2   in2p      in2n      out2p     out2n     vdd 0 ib_la2 la_stage

vsense3p  out2p     in3p      0
vsense3n  out2n     in3n      0
xstage3   in3p      in3n      outp      outn      vdd 0 ib_la3 la_stage
+         scale=3 neutral=1.6

xtrim     trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+         out1p     out1n     vdd 0 ib_trim trimdac

* ------------------------------------------------------------------------------
* slicer load
* ------------------------------------------------------------------------------

* Two slicers evaluate and two are in reset, the load between clock edges
xslicer0  outp outn bench q0 qb0 bench 0 slicer
xslicer1  outp outn bench q1 qb1 bench 0 slicer
xslicer2  outp outn 0     q2 qb2 bench 0 slicer
xslicer3  outp outn 0     q3 qb3 bench 0 slicer
cwoutp    outp      0         15f
cwoutn    outn      0         15f

* ------------------------------------------------------------------------------
* known-answer circuits
* ------------------------------------------------------------------------------

* A series RLC low-pass at f0 = 2 GHz and Q = 1 has 0 dB at low frequency,
* 1.249 dB of peaking at 1.414 GHz and its -3 dB point at 2.544 GHz.
vcal      cal       0         dc 0 ac 1
rcal      cal       calmid    79.58
lcal      calmid    calout    6.333n
ccal      calout    0         1p

* Each side takes 50 fF in parallel with minus the admittance of a series RLC
* of 1 kOhm resonant at 2.5 GHz, so its real part is -1 mS at 2.5 GHz and its
* capacitance there is 50 fF. The two sides are driven in antiphase as the
* stage inputs are.
vcalyp    calyp     0         dc 0 ac 0.5
vcalyn    calyn     0         dc 0 ac -0.5
vsensecalp calyp    caliyp    0
vsensecaln calyn    caliyn    0
ccalyp    caliyp    0         50f
ccalyn    caliyn    0         50f
ecalyp    copyp     0         caliyp    0         1
ecalyn    copyn     0         caliyn    0         1
rcalyp    copyp     rlcp      1k
rcalyn    copyn     rlcn      1k
lcalyp    rlcp      rlcmidp   10n
lcalyn    rlcn      rlcmidn   10n
ccalrlcp  rlcmidp   0         0.4053p
ccalrlcn  rlcmidn   0         0.4053p
gcalyp    0         caliyp    copyp     rlcp      1m
gcalyn    0         caliyn    copyn     rlcn      1m

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

.control
set noaskquit
op
ac dec 100 10e6 10e9

let fhz = real(frequency)
let gain_cal = vdb(calout)
let gain_1 = vdb(out1p, out1n) - vdb(in1p, in1n)
let gain_2 = vdb(out2p, out2n) - vdb(out1p, out1n)
let gain_3 = vdb(outp, outn) - vdb(out2p, out2n)

* differential input admittance, one side
let y_cal = (i(vsensecalp) - i(vsensecaln)) / (v(caliyp) - v(caliyn))
let y_1 = (i(vsense1p) - i(vsense1n)) / (v(in1p) - v(in1n))
let y_2 = (i(vsense2p) - i(vsense2n)) / (v(in2p) - v(in2n))
let y_3 = (i(vsense3p) - i(vsense3n)) / (v(in3p) - v(in3n))

* gain, bandwidth and peaking
* The peak is the largest gain on the grid and its frequency the grid point
* that holds it, at most 1.2% off at 100 points a decade.
foreach stage cal 1 2 3
  let gain = gain_{$stage}
  meas ac dc_{$stage} find gain at=10e6
  let level = dc_{$stage} - 3
  meas ac corner_{$stage} when gain=level fall=1
  let top = vecmax(gain)
  let peak = top - dc_{$stage}
  let atpeak = vecmax(fhz * (gain ge top))
  let bw = corner_{$stage} / 1e9
  let fpeak = atpeak / 1e9
  let lowgain = dc_{$stage}
  echo "stage{$stage}_gain_db = $&lowgain"
  echo "stage{$stage}_bw_ghz = $&bw"
  echo "stage{$stage}_peak_db = $&peak"
  echo "stage{$stage}_peak_ghz = $&fpeak"
end

* input admittance, real part in mS and capacitance in fF
foreach stage cal 1 2 3
  let conductance = 1e3 * real(y_{$stage})
  let capacitance = 1e15 * imag(y_{$stage}) / (2 * pi * fhz)
  meas ac g1g_{$stage} find conductance at=1e9
  meas ac c1g_{$stage} find capacitance at=1e9
  meas ac g2g5_{$stage} find conductance at=2.5e9
  meas ac c2g5_{$stage} find capacitance at=2.5e9
  let least = vecmin(conductance)
  let atleast = vecmax(fhz * (conductance le least))
  let fleast = atleast / 1e9
  let value = g1g_{$stage}
  echo "stage{$stage}_input_1g_ms = $&value"
  let value = c1g_{$stage}
  echo "stage{$stage}_input_1g_ff = $&value"
  let value = g2g5_{$stage}
  echo "stage{$stage}_input_2g5_ms = $&value"
  let value = c2g5_{$stage}
  echo "stage{$stage}_input_2g5_ff = $&value"
  echo "stage{$stage}_input_least_ms = $&least"
  echo "stage{$stage}_input_least_ghz = $&fleast"
end

* The known answers must come out within a grid step, else the run fails.
let miss = 0
let miss = miss + (abs(dc_cal) gt 0.01)
let miss = miss + (abs(corner_cal / 2.544e9 - 1) gt 0.005)
let gain = gain_cal
let top = vecmax(gain)
let miss = miss + (abs(top - 1.249) gt 0.01)
let atpeak = vecmax(fhz * (gain ge top))
let miss = miss + (abs(atpeak / 1.414e9 - 1) gt 0.015)
let miss = miss + (abs(g2g5_cal + 1) gt 0.01)
let miss = miss + (abs(c2g5_cal / 50 - 1) gt 0.01)
let conductance = 1e3 * real(y_cal)
let least = vecmin(conductance)
let atleast = vecmax(fhz * (conductance le least))
let miss = miss + (abs(least + 1) gt 0.01)
let miss = miss + (abs(atleast / 2.5e9 - 1) gt 0.015)
* 1 GHz: minus 1 / (1 kOhm + j (wL - 1 / wC)) beside 50 fF
let x1g = 2 * pi * 1e9 * 10e-9 - 1 / (2 * pi * 1e9 * 0.4053e-12)
let gexpect = -1e3 * 1e3 / (1e6 + x1g * x1g)
let cexpect = 50 + 1e15 * x1g / (1e6 + x1g * x1g) / (2 * pi * 1e9)
let miss = miss + (abs(g1g_cal / gexpect - 1) gt 0.01)
let miss = miss + (abs(c1g_cal / cexpect - 1) gt 0.01)
echo "known_answer_misses = $&miss"
if miss gt 0
  echo "error: la_stage_ac known-answer circuits measured wrong"
end

rusage all
.endc

.end
