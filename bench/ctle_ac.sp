CTLE boost at every code behind the TIA
* ==============================================================================
* ctle_ac.sp  CTLE boost, peaking and input admittance behind the TIA
* ==============================================================================

.include spice/rxpad.sp
.include spice/tia.sp
.include spice/ctle.sp
.include spice/la_stage.sp
.include spice/bias.sp

* Direct Newton iteration fails on eight TIAs and falls back to gmin stepping,
* so the operating point starts there.
.options noopiter

* ------------------------------------------------------------------------------
* supply and code levels
* ------------------------------------------------------------------------------

vdd           vdd       0         {vdd}
vhi           hi        0         {vdd}
vlo           lo        0         0

* vdd pin current of the code 0 CTLE, without its bias pin
vsupply       vdd       vdd0      0

* ------------------------------------------------------------------------------
* one front end per code
* ------------------------------------------------------------------------------

* Each code has its own pads, TIA and bias block, because the CTLE's input
* loads the TIA follower and so shapes the response under test. The junction,
* pad, neighbour and run loads are those of the TIA bandwidth bench. The bias
* block's outputs that no block here uses are tied to vdd, which turns their
* devices off. Sense sources carry the CTLE input currents, and the LA stage
* carries 30 fF a side for the second stage.

* code 0
iphoto0       vdd       pad0      dc 12.2u ac 1
cjunction0    pad0      vdd       150f
xpad0         pad0      in0       vdd       0         rxpad
xpaddummy0    paddummy0 dummy0    vdd       0         rxpad
xneighboura0  pad0      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb0  pad0      0         cap_cmim  w=1.75u   l=1.75u
cruna0        pad0      0         15f
crunb0        pad0      0         15f
iref0         vdd       iref0     50u
xbias0        iref0     ibt0      ibc0      ibl0      vdd       vdd       vdd       vdd       0         bias
xtia0         in0       dummy0    0         0         tp0       tn0       vdd       0         ibt0      tia
cwtp0         tp0       0         10f
cwtn0         tn0       0         10f
vsensep0      tp0       inp0      0
vsensen0      tn0       inn0      0
vpin0         ibc0      ibcpin0   0
x0            inp0      inn0      outp0     outn0     lo lo lo  vdd0      0         ibcpin0   ctle
xla0          outp0     outn0     lap0      lan0      vdd       0         ibl0      la_stage
clap0         lap0      0         30f
clan0         lan0      0         30f

* code 1
iphoto1       vdd       pad1      dc 12.2u ac 1
cjunction1    pad1      vdd       150f
xpad1         pad1      in1       vdd       0         rxpad
xpaddummy1    paddummy1 dummy1    vdd       0         rxpad
xneighboura1  pad1      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb1  pad1      0         cap_cmim  w=1.75u   l=1.75u
cruna1        pad1      0         15f
crunb1        pad1      0         15f
iref1         vdd       iref1     50u
xbias1        iref1     ibt1      ibc1      ibl1      vdd       vdd       vdd       vdd       0         bias
xtia1         in1       dummy1    0         0         tp1       tn1       vdd       0         ibt1      tia
cwtp1         tp1       0         10f
cwtn1         tn1       0         10f
vsensep1      tp1       inp1      0
vsensen1      tn1       inn1      0
x1            inp1      inn1      outp1     outn1     hi lo lo  vdd       0         ibc1      ctle
xla1          outp1     outn1     lap1      lan1      vdd       0         ibl1      la_stage
clap1         lap1      0         30f
clan1         lan1      0         30f

* code 2
iphoto2       vdd       pad2      dc 12.2u ac 1
cjunction2    pad2      vdd       150f
xpad2         pad2      in2       vdd       0         rxpad
xpaddummy2    paddummy2 dummy2    vdd       0         rxpad
xneighboura2  pad2      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb2  pad2      0         cap_cmim  w=1.75u   l=1.75u
cruna2        pad2      0         15f
crunb2        pad2      0         15f
iref2         vdd       iref2     50u
xbias2        iref2     ibt2      ibc2      ibl2      vdd       vdd       vdd       vdd       0         bias
xtia2         in2       dummy2    0         0         tp2       tn2       vdd       0         ibt2      tia
cwtp2         tp2       0         10f
cwtn2         tn2       0         10f
vsensep2      tp2       inp2      0
vsensen2      tn2       inn2      0
x2            inp2      inn2      outp2     outn2     lo hi lo  vdd       0         ibc2      ctle
xla2          outp2     outn2     lap2      lan2      vdd       0         ibl2      la_stage
clap2         lap2      0         30f
clan2         lan2      0         30f

* code 3
iphoto3       vdd       pad3      dc 12.2u ac 1
cjunction3    pad3      vdd       150f
xpad3         pad3      in3       vdd       0         rxpad
xpaddummy3    paddummy3 dummy3    vdd       0         rxpad
xneighboura3  pad3      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb3  pad3      0         cap_cmim  w=1.75u   l=1.75u
cruna3        pad3      0         15f
crunb3        pad3      0         15f
iref3         vdd       iref3     50u
xbias3        iref3     ibt3      ibc3      ibl3      vdd       vdd       vdd       vdd       0         bias
xtia3         in3       dummy3    0         0         tp3       tn3       vdd       0         ibt3      tia
cwtp3         tp3       0         10f
cwtn3         tn3       0         10f
vsensep3      tp3       inp3      0
vsensen3      tn3       inn3      0
x3            inp3      inn3      outp3     outn3     hi hi lo  vdd       0         ibc3      ctle
xla3          outp3     outn3     lap3      lan3      vdd       0         ibl3      la_stage
clap3         lap3      0         30f
clan3         lan3      0         30f

* code 4
iphoto4       vdd       pad4      dc 12.2u ac 1
cjunction4    pad4      vdd       150f
xpad4         pad4      in4       vdd       0         rxpad
xpaddummy4    paddummy4 dummy4    vdd       0         rxpad
xneighboura4  pad4      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb4  pad4      0         cap_cmim  w=1.75u   l=1.75u
cruna4        pad4      0         15f
crunb4        pad4      0         15f
iref4         vdd       iref4     50u
xbias4        iref4     ibt4      ibc4      ibl4      vdd       vdd       vdd       vdd       0         bias
xtia4         in4       dummy4    0         0         tp4       tn4       vdd       0         ibt4      tia
cwtp4         tp4       0         10f
cwtn4         tn4       0         10f
vsensep4      tp4       inp4      0
vsensen4      tn4       inn4      0
x4            inp4      inn4      outp4     outn4     lo lo hi  vdd       0         ibc4      ctle
xla4          outp4     outn4     lap4      lan4      vdd       0         ibl4      la_stage
clap4         lap4      0         30f
clan4         lan4      0         30f

* code 5
iphoto5       vdd       pad5      dc 12.2u ac 1
cjunction5    pad5      vdd       150f
xpad5         pad5      in5       vdd       0         rxpad
xpaddummy5    paddummy5 dummy5    vdd       0         rxpad
xneighboura5  pad5      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb5  pad5      0         cap_cmim  w=1.75u   l=1.75u
cruna5        pad5      0         15f
crunb5        pad5      0         15f
iref5         vdd       iref5     50u
xbias5        iref5     ibt5      ibc5      ibl5      vdd       vdd       vdd       vdd       0         bias
xtia5         in5       dummy5    0         0         tp5       tn5       vdd       0         ibt5      tia
cwtp5         tp5       0         10f
cwtn5         tn5       0         10f
vsensep5      tp5       inp5      0
vsensen5      tn5       inn5      0
x5            inp5      inn5      outp5     outn5     hi lo hi  vdd       0         ibc5      ctle
xla5          outp5     outn5     lap5      lan5      vdd       0         ibl5      la_stage
clap5         lap5      0         30f
clan5         lan5      0         30f

* code 6
iphoto6       vdd       pad6      dc 12.2u ac 1
cjunction6    pad6      vdd       150f
xpad6         pad6      in6       vdd       0         rxpad
xpaddummy6    paddummy6 dummy6    vdd       0         rxpad
xneighboura6  pad6      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb6  pad6      0         cap_cmim  w=1.75u   l=1.75u
cruna6        pad6      0         15f
crunb6        pad6      0         15f
iref6         vdd       iref6     50u
xbias6        iref6     ibt6      ibc6      ibl6      vdd       vdd       vdd       vdd       0         bias
xtia6         in6       dummy6    0         0         tp6       tn6       vdd       0         ibt6      tia
cwtp6         tp6       0         10f
cwtn6         tn6       0         10f
vsensep6      tp6       inp6      0
vsensen6      tn6       inn6      0
x6            inp6      inn6      outp6     outn6     lo hi hi  vdd       0         ibc6      ctle
xla6          outp6     outn6     lap6      lan6      vdd       0         ibl6      la_stage
clap6         lap6      0         30f
clan6         lan6      0         30f

* code 7
iphoto7       vdd       pad7      dc 12.2u ac 1
cjunction7    pad7      vdd       150f
xpad7         pad7      in7       vdd       0         rxpad
xpaddummy7    paddummy7 dummy7    vdd       0         rxpad
xneighboura7  pad7      0         cap_cmim  w=1.75u   l=1.75u
xneighbourb7  pad7      0         cap_cmim  w=1.75u   l=1.75u
cruna7        pad7      0         15f
crunb7        pad7      0         15f
iref7         vdd       iref7     50u
xbias7        iref7     ibt7      ibc7      ibl7      vdd       vdd       vdd       vdd       0         bias
xtia7         in7       dummy7    0         0         tp7       tn7       vdd       0         ibt7      tia
cwtp7         tp7       0         10f
cwtn7         tn7       0         10f
vsensep7      tp7       inp7      0
vsensen7      tn7       inn7      0
x7            inp7      inn7      outp7     outn7     hi hi hi  vdd       0         ibc7      ctle
xla7          outp7     outn7     lap7      lan7      vdd       0         ibl7      la_stage
clap7         lap7      0         30f
clan7         lan7      0         30f

* ------------------------------------------------------------------------------
* check network
* ------------------------------------------------------------------------------

* Index 8 is a passive network with known answers, measured by the same lines
* as the codes. From the code 0 TIA it gives 2.041 dB of boost at 1.25 GHz,
* 5.894 dB at 12.5 GHz, and a differential input of -0.5 mS and 100 fF. A
* negative resistor gives the negative conductance.
e8p           tp8       0         tp0       0         1
e8n           tn8       0         tn0       0         1
vsensep8      tp8       inp8      0
vsensen8      tn8       inn8      0
r8p           inp8      0         -1k
r8n           inn8      0         -1k
c8            inp8      inn8      100f

e8            drive8    0         tp0       tn0       1
r8top         drive8    outp8     1k
c8top         drive8    outp8     127.324f
r8bot         outp8     0         1k
v8n           outn8     0         0

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

* Boost is the gain from the photocurrent to outp - outn at 1.25 GHz over the
* gain at 1.25 MHz, divided by the same ratio of the code 0 TIA's own outputs.
* The TIA never runs without a CTLE on it, so its own roll-off is taken with
* the code 0 input on the follower. Code 0 then reads its boost at its pins,
* and a higher code also carries what its bank does to the follower through
* the input admittance. The low point lies above the TIA's sink loop and output
* coupling and a decade below the lowest zero of the bank.
.control
set num_threads=1
op
let outcm = (v(outp0) + v(outn0)) / 2
let supply = i(vsupply) * 1000
let pincurrent = i(vpin0) * 1e6
set opplot = $curplot

* Five decades from 1.25 MHz put 1.25 GHz on the 121st point and 12.5 GHz on
* the 161st. Each analysis solves the operating point again, which costs most
* of the run, so every figure comes from this one sweep. The peak is sought up
* to 12.5 GHz, and the bandwidth of code 0 over the whole sweep.
ac dec 40 1.25meg 125g
let reference = v(tp0) - v(tn0)
let at = 120
let top = 160
if abs(real(frequency[at]) / 1.25e9 - 1) gt 1e-6 or abs(real(frequency[top]) / 12.5e9 - 1) gt 1e-6
  echo "error: the sweep misses 1.25 GHz or 12.5 GHz"
  let at = -1
end

* gain, peaking and boost
let low = vector(9)
let boost = vector(9)
let peaking = vector(9)
let peakfreq = vector(9)
let pinlow = vector(9)
let pinboost = vector(9)
foreach k 0 1 2 3 4 5 6 7 8
  let gain = db((v(outp$k) - v(outn$k)) / reference)
  let pingain = db((v(outp$k) - v(outn$k)) / (v(inp$k) - v(inn$k)))
  let low[$k] = gain[0]
  let boost[$k] = gain[at] - gain[0]
  let pinboost[$k] = pingain[at] - pingain[0]
  let band = gain[0,top]
  let best = vecmax((band ge vecmax(band)) * vector(length(band)))
  let peaking[$k] = gain[best] - gain[0]
  let peakfreq[$k] = real(frequency[best]) / 1e9
end

* input admittance at 1.25 GHz
* With a symmetric CTLE the common-mode part of the input currents is equal on
* both sides, so their difference over the difference of the input voltages
* gives the differential admittance from one single-ended drive.
let conductance = vector(9)
let capacitance = vector(9)
foreach k 0 7 8
  let current = i(vsensep$k) - i(vsensen$k)
  let voltage = v(inp$k) - v(inn$k)
  let admittance = current[at] / (2 * voltage[at])
  let conductance[$k] = real(admittance) * 1e3
  let capacitance[$k] = imag(admittance) / (2 * pi * real(frequency[at])) * 1e15
end

* -3 dB bandwidth at code 0
let gain0 = db((v(outp0) - v(outn0)) / reference) - low[0]
meas ac bandwidth0 when gain0 = -3 fall=1

* check network against its known answers
let checked = 1
if abs(boost[8] - 2.0412) gt 0.01
  let checked = 0
end
if abs(peaking[8] - 5.8935) gt 0.01
  let checked = 0
end
if peakfreq[8] lt 12.4
  let checked = 0
end
if abs(conductance[8] + 0.5) gt 0.005
  let checked = 0
end
if abs(capacitance[8] - 100) gt 1
  let checked = 0
end
let checkboost = boost[8]
let checkpeak = peaking[8]
let checkg = conductance[8]
let checkc = capacitance[8]
echo "check network: boost $&checkboost dB, peaking $&checkpeak dB, $&checkg mS, $&checkc fF"

* figures, printed only when the check network reads right
if checked eq 1
  let outcm = {$opplot}.outcm
  let supply = {$opplot}.supply
  let pincurrent = {$opplot}.pincurrent
  echo "output_cm_v = $&outcm"
  echo "supply_ma = $&supply"
  echo "ibias_ua = $&pincurrent"

  foreach k 0 1 2 3 4 5 6 7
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
    if boost[$k] le boost[$k - 1]
      let reversals = reversals + 1
    end
  end
  echo "boost_reversals = $&reversals"

  foreach k 0 1 2 3 4 5 6 7
    let value = peaking[$k]
    let place = peakfreq[$k]
    echo "peaking_db_code$k = $&value"
    echo "peaking_ghz_code$k = $&place"
  end

  * code 7 at its own pins, without what it does to the follower
  let value = pinboost[7]
  echo "pin_boost_db_code7 = $&value"

  foreach k 0 7
    let value = conductance[$k]
    echo "input_g_ms_code$k = $&value"
    let value = capacitance[$k]
    echo "input_c_ff_code$k = $&value"
  end

  let value = low[0]
  echo "dc_gain_db_code0 = $&value"
  let value = low[7]
  echo "dc_gain_db_code7 = $&value"
  echo "bandwidth_hz_code0 = $&bandwidth0"
else
  echo "error: the check network reads wrong, so no figure is printed"
end

* CPU time, read by the bench's post script
rusage all
.endc

.end
