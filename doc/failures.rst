=====================================
rufrx design failures
=====================================

Each entry is a first cut that did not work, with its cause and its fix. Figures are
from the schematic benches named.

1 Bench
=======

**Stand-in slicer averaged its decisions.** The behavioural slicer passed its first
sample-and-hold straight into the second, so the two equal capacitors shared charge
and a strong 0 after a strong 1 was held at +2 mV, and the stand-in lane made one
error in 276 bits. A buffer between the holds fixed it (bench/lane.tcl on the
stand-ins, tt).

**A failed measure in a control block passed the runner.** ngspice prints a failed
``meas`` as an error line naming the measure, which the runner took for an ordinary
line when it held an equals sign. The runner now fails on any failed measure that
the bench does not list as expected.

2 TIA and pad
=============

**Booster at minimum length.** A 24/0.13 um booster put the input at 0.50 V and the
regulated gate at 0.98 V, so at ss the common-gate device had -20 mV of saturation
margin and the booster load 0.17 V. A 64/0.2 um booster with the common-gate device
narrowed to 16 um put the input at 0.38 V and both margins above zero.

**Gate resistor loading the drain.** The kit's resistor model puts half of a
resistor's substrate capacitance at each end, so a single 2 MOhm rhigh put 29 fF on
the follower gate, the drain carried 93 fF and the bandwidth was 0.67 GHz. A 250 kOhm
segment next to the gate and a follower cut from 45 to 20 um gave 1.26 GHz at tt.

**No DC-coupled follower reaches the CTLE's level.** The drains sit at 0.62 to
0.75 V over the corners, and even a long low-threshold NMOS follower gives about
0.5 V from there. The PMOS followers are AC coupled through 0.5 pF and biased at 0.18
of the supply, which puts the outputs at 0.80 to 0.86 V and makes the means of
``outp`` and ``outn`` equal by construction.

**Bias noise at the output.** Follower current sources mirrored straight from the
bias diode carried about 90 nArms of bias noise to ``outp``. A 490 kOhm and 0.6 pF
filter on the PMOS bias removed it.

**Noisy sink.** Setting the common-gate current with a 160 uA mirror gave 178 uA,
and the loop device carrying 55 uA added 98 nArms. A resistor and a 5 uA mirror in
both halves leave the loop device with 5 uA plus the mean photocurrent (54 nArms).
The resistor was then shortened until the common-gate device kept 153 uA at ss.

**Aggressor drain collapse.** At 22 uA an aggressor's drain fell below its input
level, and the input node moved 63 mV at ss. A clamp device from the supply to the
drain, off for the victim, holds the excursion to 24 mV.

3 CTLE
======

**Common-mode loop out of range.** The OTA first drove the current-trim devices
directly, but could not pull its output below 0.49 V, and the output common mode sat
at 0.86 V instead of 0.92 V at tt. The OTA now drives a PMOS into an NMOS diode that
mirrors into the trim devices, which holds the level within 8 mV at every corner.

**OTA in triode at ss.** The OTA's 4 um PMOS loads dropped too much. Pair and loads
widened to 8 um.

**Common-mode loop ringing at ff.** With 0.38 pF of compensation the loop overshot
by 17 mV and rang. It now has 0.8 pF.

**Boost short.** With 0.8 kOhm of degeneration, code 7 gave 9.4 dB at tt, because
the pair's low output resistance let the switched bank load the output. 1.1 kOhm of
degeneration gives 11.45 dB at tt and 11.65 dB at ss, at the cost of about 2 dB of
DC gain.

**Code 0 above 0.5 dB at ss.** The tails' junction capacitance at the source nodes
gave code 0 a boost of 0.52 dB at ss. Narrower tails and trim devices brought it to
0.30 dB.

**DC gain of -5.9 dB.** With the output held near 0.77 of the supply for the next NMOS
pair, only 0.28 V was left across 290 Ohm loads at 0.94 mA a side, and the first cut
lost 5.9 dB at DC. The lane's eye at the slicers was 127 mV at tt and 58 mV at ss
against 150 mV (lane bench, first sign-off run). The second cut cascodes the pair and
bleeds 0.54 mA a side from long PMOS sources into the cascode sources, so the 480 Ohm
loads carry 0.57 mA, and the DC gain is -0.04 dB at tt and -0.13 dB at ss
(bench/ctle_ac.sp).

**Bleed noise.** A first bleed at gm/Id 5.4 raised the noise at code 4 to 180 nArms at
tt. A bleed at gm/Id 4 and a core scaled up by 1.3 in current give 157 nArms.

**Common-mode OTA in triode.** In the lane's operating point at ss the loop's sense
device sat 18 mV into triode, because 8 um loads held the OTA drains only 0.15 V above
its tail. Wider loads give 76 mV of margin. Doubling the load resistors doubled the
loop gain, and the loop rang at ff until its compensation went from 0.8 to 2.4 pF.

**Code 4 near the top of the span.** The binary-weighted bank gave code 4 9.9 dB of
boost at ss, out of a span that ends at 11.7 dB, because the boost saturates with
capacitance. The noise bench runs at code 4 and gave 586, 610 and 525 nArms at tt, ss
and ff against 450 nArms. The third cut decodes the code into seven thermometer
branches in static CMOS, with 260 fF across the sources at code 4 and 1271 fF at code
7. At ss the boost is -0.08, 1.29, 2.81, 4.32, 5.67, 7.33, 9.66 and 11.68 dB for codes
0 to 7 (bench/ctle_ac.sp). The noise is 398, 427 and 357 nArms at tt, ss and ff
(bench/noise.tcl). Code 5 holds the former code 2's 375 fF, and at tt it gives the same
front-end eye, 400 mVppd and 0.84 UI.

4 Bias
======

**Mirror error of 9%.** A plain 5:1 NMOS mirror into the PMOS diode gave 54.7 uA
at tt, because its drain sat 0.36 V above the reference diode's and the model loses
about 2% a 100 mV. Cascoding the mirror brought the error to 0.3%.

5 Limiting amplifier and trim DAC
=================================

**Load drop spreads beyond the window.** rppd moves from 234 to 286 Ohm/sq between
the resistor corners and the supply by 5%, so a load on a tail mirrored only from
``ibias`` gives 0.83 V at ss and 1.03 V at ff (hand analysis). Each stage trims part
of its tail with a common-mode loop referenced to a supply divider.

**Common-mode loop stuck short of its operating point.** With its inputs at 0.92 V
the sense amplifier's tail sat near 0.47 V, so its output could not fall to the 0.45
to 0.5 V the tail device needed, and the output stuck at 0.84 V. The sense and
reference nodes are divided down to about 0.55 V and the inputs are long devices in
weak inversion.

**Bandwidth of the first cut.** 1.1 kOhm loads at 0.5 mA lost 4.2 dB at 1.25 GHz,
mostly to the next stage's gate overlap multiplied by Miller. 0.87 kOhm at 0.63 mA
with 10 fF of neutralisation gives 3.9 GHz a stage (bench/la_tb.sp, tt).

**DAC loading stage 1.** A 4/0.13 um switch on the top bit added 11 to 16 fF a side
and took stage 1 from 3.47 to 2.63 GHz. Denser switch slices cut the load to about
6 fF a side.

**DAC weights off by channel-length modulation.** Switches at unequal current
density left the cell drains between 0.45 and 0.68 V, the top bit came out 0.8 of a
unit heavy and the step from 255 to 257 was 0.34 mV. With bits 5 to 8 built from
slices of one device, code 256 reads -0.036 mV and that step is 0.42 mV.

6 Slicer
========

**Slow clock buffer and output latch.** The first cut took 456 ps at tt, 78 ps of it
in a buffer whose stages drove a fanout of five on a slow edge and 130 ps in the
NAND latch. A skewed, larger buffer and a larger NAND latch cut the buffer to 52 ps.

**Hysteresis from slow precharge.** 1 um precharge devices also had to recharge the
tail through the input pair, and at ss 4.9 mV of the last decision stayed on the
latch nodes. 3 um precharge devices leave 0.26 mV.

**Offset of the first pair.** A 20/0.25 um pair with 4/0.13 um latch devices gave a
5.7 mV offset sigma, because the latch devices are referred to the input through a
gain of only 1.8 and the kit's 2 nm length sigma moves the threshold about 1 mV/nm
at L = 0.13 um. A 30/0.25 um pair and 16/0.25 um latch devices give 2.91 mV, at
about 100 ps of delay (bench/slicer_offset.sp, tt).

7 Demultiplexer, divider and reset synchroniser
===============================================

**Reset chain a cycle late at ss.** The first rstsync took each output from its slave's
NOR gate, which with the reset wire and the demux loads needed 0.35 to 0.43 ns after
its clock against 0.4 ns between phases. The clk2 stage caught ``rst1_n`` 48 ps before
its edge, so ``rst3_n`` came a cycle late, demux 3 and clkdiv started 1.6 ns late and
every release was misordered at ss. Each output is now one strong inverter behind a
wider slave gate, and the clear moved into NAND gates off the data path. A step takes
0.21 ns at ss, leaving 0.14 ns (bench/startup_hop_tb.sp).

**Demux outputs late in the window.** An input inverter, NOR-gated clocks and a
separate output inverter made the pairs change 0.35 ns after the falling edge, and the
retiming windows were 0.76 ns and 1.20 ns at tt. ``d`` now drives the master gates
directly, the slave inverter drives the output and the clocks are NAND-gated from the
inverted clock, so the pairs change 0.22 ns after the edge and the windows are 0.89 ns
and 1.10 ns (bench/startup_tb.sp, tt).

**Release without synchroniser.** With ``rst_n`` wired straight to every demux and to
clkdiv, six of eight release times spread over 1.6 ns gave words out of order at tt,
those from 0.05 to 1.05 ns after a clk0 edge. This was run once on a copy of the
start-up bench and is the case that rstsync and the row reset_order guard.

8 Headroom
==========

**Loop devices near triode.** The first operating-point run of the lane at ss left the
LA's common-mode loop device 7 mV from triode and the TIA's OTA diode 15 mV, against
the project's 50 mV (bench/oppoint.tcl). Doubling the LA's bias diode and mirrors
lifted the loop device to 39 mV but took the loop amplifier's reference input to 3 mV
at ff, so it was undone. The loop device is now short and wide (40/0.13 um), which
raises its gate and lowers its saturation voltage, with the sense ratio raised to 2/3
and the reference to 0.51 of the supply. The loop gain rose with it, and the
compensation went from 0.2 to 0.4 pF to keep 68 degrees of phase margin.

**Shortening a weak-inversion diode did nothing.** The TIA's OTA diode runs at 17 nA a
unit, deep in weak inversion, where a shorter device gains no gate voltage. A 0.3 um
wide device raises the threshold through the narrow-width effect and gives 65 to
86 mV of margin.

**Reference moved the output level.** The first new LA reference (0.513 of the
supply) put the output 6 mV high and cost 0.3 dB of gain, through the loop
amplifier's systematic offset. 0.509 of the supply restored both.

9 Lane eye
==========

The inner eye at the slicer inputs took three attempts, each run as the lane bench at
every corner on the schematic.

.. table:: Eye at the slicer inputs, by attempt

   ======= ======================================== ================== ================== ==================
   attempt change                                   tt (mV, UI)        ss (mV, UI)        ff (mV, UI)
   ======= ======================================== ================== ================== ==================
   1       first cut, CTLE code 4                   127, 0.80          58, 0.66           181, 0.91
   2       CTLE at 0 dB DC gain, scaled LA stage 3  400, 0.66          205, 0.48          not run
   3       as 2 with CTLE code 2                    381, 0.77          214, 0.63          471, 0.89
   ======= ======================================== ================== ================== ==================

**Gain chain 9 dB short.** In the first cut the CTLE lost 5.9 dB at DC and the four
slicers (about 280 fF a side on average while two of them evaluate) held the LA's last
stage to 1.3 GHz, so the LA did not limit and the eye was 58 mV high at ss. The CTLE's
second cut and a last stage of three units with extra neutralisation fixed the height.

**Over-equalised at code 4.** With the CTLE's gain restored, code 4 left the zero
crossings spread over 0.45 UI at ss, and the width fell to 0.48 UI. The front-end eye
at every code at tt (make boost-sweep) had its largest area at code 2, and the bench
used that code until the logic chose the codes. The codes above are those of the
second-cut CTLE. In the third cut the same capacitance is code 5, which the logic
chose at tt and ss in the sign-off run.

10 Boost search
===============

**Tall but narrow eye kept at ss.** The boost search keeps the code with the widest
error-free span of trim codes, and a higher code must beat the kept one by more than
the margin register (4 codes). With the first flip tables, taken at each code's eye
centre, the spans at ss grew with the boost up to code 6 (53, 62 and 70 codes at codes
4, 5 and 6), so the search kept code 6, whose model eye is 184 mVppd high and 0.47 UI
wide, below the 0.6 UI that the lane must meet. Code 5 gives 163 mVppd and 0.64 UI. The
span follows the height at the LA input, which keeps rising with the boost after the
width has started to fall. The flip table now takes each decision as the worst over
the eye centre and 0.1 UI either side of it, so a span counts only trim codes at which
the eye is open over 0.2 UI. The spans at ss are then 46, 56 and 53, and code 5 is kept
(model bench at ss, third-cut CTLE). A larger margin register was worked through on
the first spans instead. A margin of 8 keeps code 5 by a single code, 10 keeps code 6
because each code is compared with the kept one, and 17 keeps code 4, whose eye is
141 mVppd high.

11 Model against the transistors
================================

**Best phases apart at ff.** The lane compares the model's eye with the transistors'
each at its own best phase. At ff the best phases differed by 0.063 UI (model
1.547 UI, lane 1.484 UI) against the project's 0.05 UI, while the eye centres that
place the clocks differed by 0.016 UI (sign-off run of c0d4722, lane bench). The
lane's eye is not flat on top. It falls 45 mV at 0.05 UI before its best phase, and
the model's falls 13.5 mV, so the model's top was the flat one. A rerun of the ff
lane deck with the CTLE output probed (260 bits) matched the model's CTLE output to
0.15 mVrms, so the front end was not the cause. The limiter fit was. It used every
amplitude group up to 200 mVppd, and the two largest groups, where the LA limits
hard, held the fitted pole at 1.49 GHz and smoothed away the early peak, although
the lane's LA input never passes 41 mV.

The attempts below were run with the model on the saved characterisation and lane
waveforms of that sign-off run, at the sign-off codes.

.. table:: Best-phase difference at ff, by attempt (model against saved lane waveforms)

   ======= ============================================= ============ =========== ================
   attempt limiter fit                                   phase (UI)   centre (UI) model error (%)
   ======= ============================================= ============ =========== ================
   0       4 to 200 mVppd (as built)                     0.063        0.016       2.1
   1       64 to 200 mVppd, limited input only           0.063        0.008       1.9
   2       4 to 64 mVppd, the amplitudes the lane sees   0.047        0.016       1.8
   3       as 2 with two input poles                     0.031        0.008       2.5
   ======= ============================================= ============ =========== ================

Attempt 2 was kept. The logic chose the same codes on its tables at tt, ss and ff,
and the model error fell to 2.5% and 0.04% at tt and ss. Attempt 3 was not kept,
because its phase difference at ss rose to 0.031 UI. In the sign-off run of 86a3b71,
on the extracted TIA, the row was met at every corner with 0.016, 0.016 and 0.047 UI
at tt, ss and ff. The ff figure passes by one step of the UI/64 phase grid, so the row
stays close to its limit.

12 Crosstalk at ss
==================

The crosstalk bench misses the specification's 25% at ss. Without the 13.5 fF between
adjacent bond wires the closure at ss and code 7 falls to 1.5%, and without their
mutual inductance it stays at 32.4%, so the coupling is capacitive. It scales with the
swing of the aggressors' TIA inputs, 24 mV at ss against 15 mV at tt, which is the
aggressor current through the RGC's input impedance. The model's linear responses
predict the closure within 2.5 points of the transistor bench, and were used to choose
the attempts below, each run on a copy of the TIA in both halves and then through the
crosstalk bench at ss.

.. table:: Crosstalk closure at ss, by attempt (schematic, bench/xtalk.tcl)

   ======= ================================================ ============ ============ ===========
   attempt TIA change                                       code 4 (%)   code 7 (%)   worse (%)
   ======= ================================================ ============ ============ ===========
   1       none (lane as built)                             27.8         30.9         30.9
   2       common-gate device 32 um, booster load 1.2 times 28.4         25.8         28.4
   3       booster 128 um at twice the current with half    25.5         15.0         25.5
           its load, common-gate device 24 um
   ======= ================================================ ============ ============ ===========

A wider common-gate device lowers the input impedance at low frequency but adds its
gate to the booster's output and loses the gain at 1 GHz. A booster with twice the
current and half the load keeps its gain and doubles its bandwidth, which lowers the
input impedance where code 7 boosts, but leaves code 4, which is set by the coupling
below 500 MHz. Attempt 3 also cost 4 mV of the CTLE-output eye at code 4 through the
booster's gate capacitance, and the model then kept code 6 at ss with an eye of
0.58 UI. No attempt met the limit, so the TIA stays as built and the row stays pending
with its best figure, 25.5%. Lowering the input impedance below 500 MHz needs more
common-gate current than the load can pass, for example a bleed into the common-gate
drain, whose noise the noise row cannot afford at 427 nArms.

13 Budgets missed
=================

The plan's budgets are targets at the slow corner. The blocks below miss one, with the
figure and the reason, from the schematic decks named.

.. list-table:: Budget misses
   :header-rows: 1
   :widths: 14 22 22 42

   * - block
     - budget
     - figure
     - reason
   * - slicer
     - 5 mV resolved in 200 ps at ss
     - 570 ps at ss, 421 ps at tt (bench/slicer_tb.sp)
     - The 3 mV offset sigma needs a 7.5 um^2 input pair and 16/0.25 um latch devices,
       whose 89 fF a latch node give a regeneration time constant of 57 ps at ss. The
       output still settles 230 ps before the demux latches it.
   * - slicer
     - modest kickback
     - 0.27 to 0.52 V on one input from 1 kOhm (bench/slicer_tb.sp)
     - The input pair's channel charge, about 20 fC a side. The LA's scaled last stage
       recovers from it in 0.21 to 0.29 ns.
   * - TIA
     - main half 199 nArms (booster 150, bias and sink 80, load 90, common gate 50)
     - 224 nArms at ss with both halves and the followers (bench/tia_noise.sp); booster
       157, sink 110, common gate 66, followers 72
     - Sinking 150 uA through 0.38 V costs about 90 nArms even from a bare resistor, and
       the followers are not in the budget.
   * - TIA
     - booster transit frequency near 10 GHz
     - 4.1 GHz at ss with 92 fF of gate
     - A 0.13 um booster puts the input near 0.5 V and leaves no headroom at ss.
   * - CTLE
     - CTLE and LA together 150 nArms
     - CTLE alone 157 nArms at tt, 169 at ss (bench/ctle_noise.sp)
     - The tails and the bleed sources have only 0.2 to 0.55 V to work in.
   * - CTLE
     - code 4 near the middle of the span in dB
     - 9.6 dB of a span from -0.3 to 11.9 dB at tt (bench/ctle_ac.sp)
     - Monotonic codes need code 4's capacitor larger than codes 1 and 2 together, and
       the boost flattens as the capacitance grows.
   * - LA
     - 8 dB, 4 GHz and 0.5 mA a stage
     - 7.5 dB, 3.9 GHz and 0.63 mA at tt, stage 3 at 2.0 mA (bench/la_tb.sp)
     - The common-mode window fixes the load drop near 0.28 V, and the next stage's gate
       overlap limits each stage to about 10 GHz of gain-bandwidth.
   * - trim DAC
     - 0.25 mV a code, +-64 mV at the LA input
     - 0.21 mV (ff) to 0.30 mV (ss) a code, +-53 mV at ff
     - The step is twice the unit current over the first pair's gm, which moves with
       temperature and the loop current.

14 TIA bandwidth after extraction
=================================

The drawn TIA lost a third of its bandwidth on extraction. Its own row (TIA bench,
pad, ESD and junction at the input, at least 1.0 GHz) gave 1.30, 1.04 and 1.56 GHz at
tt, ss and ff on the schematic and 0.88, 0.74 and 1.01 GHz on the first extraction.
The loss is at the common-gate drain, whose 2.98 kOhm load sees the follower gate
through the coupling capacitor. The first layout put 20.2 fF of wiring on each drain
and 17.0 fF on each follower gate, where the schematic had assumed 5 fF. The attempts
below were each run through the TIA's configuration at ss on the extraction.

.. table:: Extracted TIA bandwidth at ss, by attempt

   ======= ================================================================ ============
   attempt change                                                           ss (GHz)
   ======= ================================================================ ============
   0       first layout, every net on one track of a shared channel         0.74
   1       100 kOhm rhigh between each drain and its OTA gate, even-finger  0.82
           devices with their drains inside
   2       coupling capacitors 0.5 pF instead of 1 pF, which halves their   0.86
           plates (1.2% divider loss, 122 kHz high-pass corner)
   3       drain and follower-gate tracks in the channel row next to the    0.88
           devices, with nothing beside them
   4       each load resistor over its common-gate drain, tracks of 12.9    0.89
           and 8.1 um
   ======= ================================================================ ============

The last layout leaves 14.1 fF on each drain and 12.2 fF on each follower gate, of
which 8.5 fF are the coupling capacitor's plates and 6.8 fF the metal inside the
common-gate, clamp and follower devices. Each fF there costs about 1.3% of bandwidth
at ss, and even with no wiring at all on those nets the first extraction reached only
1.04 GHz. A clamp of half the width (0.91 GHz, estimated on the extracted netlist)
would change the aggressor rows and was not tried on the lane. The row stays pending
at 0.89 GHz. The lane's own rows are judged on this extraction, where the CTLE makes
up the difference.

The TIA's second cut changed the circuit at the drain node first: a narrower load,
a clamp of half the width and a shorter gate-resistor segment, with a booster at 1.5
times its current to pay for the noise (section 23). The schematic with the
neighbours' loads then gave 1.107 GHz at ss, and the compact redraw 0.963 GHz. The
attempts that followed are in the table below, each from the TIA's configuration at
ss on the extraction of the redrawn layout.

.. table:: Extracted TIA bandwidth at ss, second cut

   ======= ================================================================ ============
   attempt change                                                           ss (GHz)
   ======= ================================================================ ============
   5       output shield under the coupling capacitor widened               0.962
   6       coupling capacitor's bottom plate enlarged, taken back           0.950
   7       upper row 0.7 um lower, shorter stubs on the fast nets           0.963
   8       load 4% lower (2.50 kOhm at ss)                                  1.004
   ======= ================================================================ ============

Attempt 5 was run on the layout at 0.959 GHz. The row is met at every corner after
attempt 8, with 443 nArms of noise at ss against 450.

15 Simulation time of the extracted TIA
=======================================

Magic's extraction of the TIA holds 740 to 814 capacitors, and 358 to 403 of them
are couplings under 0.05 fF between tracks and resistor segments, 5 to 6 fF of about
1110 fF in all. With them, 20 bits of the ss lane deck took 486 CPU s against 135 s on the
schematic, and the front end's AC characterisation took 5.6 times as long. Without
them the same 20 bits took 199 s, and the TIA bench's bandwidth moved from 0.883 to
0.885 GHz at tt. The lane benches therefore simulate Magic's extraction with the
capacitors under 0.05 fF dropped (``make extracted``), and the TIA's own
configuration simulates Magic's netlist whole. Merging each device's fingers back
into one multi-finger device would save a further quarter of the time, but it moved
the bandwidth by 5%, so the fingers stay as extracted.


16 Model eye at ss after extraction
===================================

With the extracted TIA the model's long-run eye at ss fell from 159 to 141 mVppd at
code 5, under the specification's 150 (model bench at ss, before the CTLE change). The
drawn TIA's drain pole costs about 1 dB at 1.25 GHz at ss, and at ss the LA does not
limit, so the eye follows the gain of the chain. Code 6 gave 158 mVppd but only
0.45 UI. The CTLE's pair current was raised instead, with the extra current fed in by
the bleed, so the loads, the output level and the common-mode loop are unchanged. The
attempts below were each run through the model bench at ss on the extracted TIA.

.. table:: Model long-run eye at ss, by CTLE pair current

   ======= ================== ============== ============= =============
   attempt pair current (mA)  eye (mVppd)    code 5 width  noise (nArms)
   ======= ================== ============== ============= =============
   0       1.10               141            0.61          418
   1       1.25               146            0.63
   2       1.40               151            0.63          417
   3       1.57               155            0.64          416
   ======= ================== ============== ============= =============

Attempt 3 was kept. The boost rows hold at every corner (0.01 to 0.14 dB at code 0,
11.6 to 11.9 dB at code 7), the headroom at ss stays 54 mV, and the CTLE draws
about 0.9 mA more. The returns fall with current, because the pair moves towards
weak inversion, so the margin at ss stays small.

17 Model fault after the TIA was drawn
======================================

The planted fault that moved the model's eye row was a decade slip in the main TIA
half's load resistor, a patch to the TIA's schematic. Once the lane simulated the
drawn TIA, the patched schematic no longer matched the extracted layout, and the
sign-off run of 86a3b71 refused the netlist at every corner instead of catching the
fault. The fault moved to the CTLE, which stays schematic: its degeneration resistor
drawn a decade long, which cuts the low-frequency gain nearly tenfold. With the patch
applied, the model bench kept code 2 at both corners and gave 182 mVppd at tt, which
still meets the row, and 91 mVppd at ss against 155 mVppd without it, which misses
(model bench on a copy of 86a3b71 with the patch).

18 Overload at 1.6 mApp
=======================

The stretch row asks for PRBS7 without errors at 1.6 mApp of victim photocurrent at
ss. The overload bench gave 29 bit errors of 135 compared (run of 67a9cbc, extracted
TIA). The sink loop's gate sat at the supply, holding the mean of 0.986 mA only with
the input raised to 0.557 V, and the swing of 0.8 mA either way of the mean, against
the common-gate device's 170 uA, turned that device off on ones and drove the input
from 0.29 V to the pad's ESD diode at 1.82 V. The fix, not made, is an input clamp
that takes the photocurrent's excess above the mean, driven by a slow detector of the
TIA's output, with a wider sink loop for the mean (rufrx overload at 1.6 mApp,
section 5). The row gates nothing and stays listed.

Three designs were then run on the schematic TIA of an unlanded branch of the second
cut, with a check that fails the bench when the sink loop's current drifts by more
than 2% over the run (Overload, attempts 1 to 3). A wider loop
device alone left 3 errors and drifted 4.6%. A clamp symmetric about the input's
level, a shunt to a replica of the input level with a fast detector, gave 0 errors
with a drift of 0.22%, and with the loop device's degeneration switched out at
overload in place of a wider device, 0 errors and -1.11%. That last design costs 0.4
to 0.8% of the TIA's noise, its threshold lies above 400 uApp at ss and near 300 uApp
at ff, and it is not drawn, so the lane as built keeps the first cut's overload path.

19 Offset search by operating points
====================================

To cut the offset bench's cost, the trim search was moved to operating points, with
the four decisions taken as the sign of the slicer input while it lay more than 30 mV
from zero, and the slicers clocked only from the first code inside that bound. A
slicer that starts clocking there decides differently, within a few millivolts of its
threshold, from one that has run through every earlier code, so 7 of 20 typical seeds
ended 2 or 4 codes away from the running search and the worst residual at ff rose from
5.97 to 8.68 mV, for a saving of only 30 to 45% of the CPU. The change was dropped and
the running search kept (rufrx sign-off time, section 3). A cheaper search must keep
the slicers clocked through every code that the logic would count.

20 Eye margin hidden by a shorter run
=====================================

The lane bench was cut from two compared PRBS7 periods to one. The aggressors' PRBS9
and PRBS15 meet the victim's second period with a worse alignment, so the transistor
eye at ss rose from 198 mVppd and 0.609 UI to 228 mVppd and 0.703 UI, and the thin
width margin at ss no longer shows in the lane rows (CI run of 5dfd584). The model's
long run of 32768 bits still shows it (155 mVppd, 0.625 UI at ss). Any later cut of the
lane bench is to be judged against the model's long run, not against the one-period
eye.

21 Photocurrent extrapolated past its last corner
=================================================

The lane decks' photocurrents were moved from independent PWL sources to behavioural
sources, whose corners set no breakpoints. A behavioural ``pwl()`` does not hold its
last value but extrapolates its last segment, and aggressor A's last corner ends a
rising edge 1.1 ns before the end of the typical lane run, so its photocurrent kept
rising and its TIA input reached 1.5 V (row aggressor_a_input, 1123 mV against 50). The
victim's compared bits ended before it, and every other lane figure matched the run with
the fix. ``rufrx.stimulus`` now ends every source on a corner a second after the last
one, at the last level (rufrx sign-off time, section 3).

22 Cancellation matched at low frequency
========================================

The first cancelling capacitors were sized to match the 13.5 fF between bond wires
through the booster's cascode source, whose gain is -1.2 at ss at low frequency
(9.8 fF). The closure at code 4 fell from 29.7% to 10.5%, but code 7 rose to 36.6% on
the schematic at ss (Crosstalk closure, attempt 4). The cascode source carries
the booster's drain overlap with a Miller gain of 2.2, so its pole sits near 2.5 GHz
and not near 8 GHz as the plan had estimated, and the cancelling current lags by 26
degrees at 1 GHz. Above 2 GHz the residual exceeded the uncancelled coupling. The
capacitor was swept for the least closure, which came at 4.9 fF (11.9% at code 7 and
8.6% at code 4, Crosstalk closure, attempt 5). A faster cancelling node needs a
transconductance of the booster's size on a smaller node, which would double the
input capacitance.

23 Noise of the bandwidth changes
=================================

The drain-node changes for the TIA's bandwidth (narrower load, bootstrapped resistor
bodies, smaller clamp, shorter gate-resistor segment) and the cancellation's load on
the input (the neighbours' capacitors and two runs of 25 fF) took the noise bench at
ss from 453 to 510 nArms on the schematic, against 450. Every change contributed a
similar share, 11 to 14 nArms each in quadrature. The noise at the CTLE output rises
with the TIA's response between 1 and 1.75 GHz, where code 4 boosts and where 59% of
the noise power lies, so every widening of the bandwidth costs noise, 2 to 6 nArms for
each 10 MHz at ss. The booster group (booster, its load and its cascode) carried 65%
of the noise power. The fix runs the booster at 1.5 times its current in a device 1.5
times wider with a cascode to match, so that the input level and the common-gate
headroom stay, which took about 18 nArms off at equal bandwidth; it narrows the sink
device, which sits on the input, and the clamp; and it takes the runs between lanes
as 100 um of narrow screened Metal3 (15 fF). The noise bench then gave 463 nArms at
ss on the schematic with 1.135 GHz of bandwidth, and about 428 nArms with 10 fF on
each drain for its wiring and 1.0 GHz. Twice the booster current in the same device
raised the input by 28 mV and took the common-gate device out of saturation, and
twice the current in twice the width gave 403 nArms but only 0.91 GHz.

24 Tracking reference with its OTA inputs crossed
=================================================

The first cut of the bias block's tracking reference fed the OTA's sense input (the
rppd node) to the side with the output mirror. A rise of that node then pulled the
pass device's gate down, which raised the current further, so the loop was positive.
At tt it settled at a low state with 18 uA out where 58 uA was meant, and at the other
corners with the pass device fully on and 0.5 to 1.4 mA out (bias design deck, every
corner, schematic). The inputs were exchanged. The same slip is now a planted fault
that the start-up row catches (``tests/faults/bias_ota_inputs.patch``).

The second cut left the pass device's gate, which is the OTA's output, within 60 mV of
the OTA's tail at ff, because the copies at W/L 10 needed only 0.48 V of gate drive, and
the output input device sat in triode with a 41 mV offset. Copies at W/L 2 put the gate
at 0.36 to 0.60 V, in the middle of the OTA's range. A 2 um wide output mirror then left
its output device 2.9 mV out of saturation at ss_bcs, and a 6 um mirror keeps 113 mV
(bias bench, every corner).

25 Operating point of the lane with the tracking bias
=====================================================

With the tracking bias and the LA's PMOS-input loop amplifiers, the lane transient at ss
found its operating point only after dynamic gmin stepping failed and true gmin stepping
met a singular matrix at an extracted TIA resistor's inner node, where source stepping
then succeeded. The runner fails a run on any singular-matrix warning, so the lane
bench failed at ss although the transient ran to its end (lane bench at ss on the work
tree after the LA merge, extracted TIA). The same deck with the characterisation's node
voltages as a nodeset completes dynamic gmin stepping and reaches the same point, so
the lane decks now include them where the characterisation ran in the same folder.

26 Crossed-corner headroom of the LA and CTLE on the tracking bias
==================================================================

The tracking bias raises the fixed part of each LA tail as the loads fall, which leaves
less current to the loop device at ff, so the reference input of stage 1's loop
amplifier kept 52.6 mV at ff (73.5 mV before) and 38 mV at ff_wcs. An amplifier with
PMOS inputs on a divided sense at 0.40 vdd left its tail 12 to 81 mV out of saturation
(LA attempt 2). At 0.255 vdd with a wider tail and tail devices three times wider, every
LA device keeps at least 59.9 mV at the seven corners.

The CTLE's cascodes sit with their gates at vdd, so each keeps out - vdd + vth of
margin at any current, which left 31.7 mV at ff_hot_low. Cascodes at 0.13 um and 0.16 um
kept 58.5 mV there but raised the noise at ss by 2.7 and 4.0 nArms on the schematic, and
cascodes 30 um and 40 um wide put the code 0 boost at ss_cold over 0.5 dB (0.533 and
0.505 dB). The output common mode at 11/14 of vdd (from 10/13) with cascodes at 0.18 um
keeps 56.7 mV at ff_hot_low for 1.4 nArms more at ss on the schematic, with every boost
budget held (oppoint, noise and CTLE benches on the work tree of d06122c).

27 Singular matrices of abandoned operating-point attempts
==========================================================

With the TIA's servoed sink foot in its extraction, the CI run of f6c1e3d failed the
crosstalk bench at ff and the overload bench at ss. In the crosstalk deck the direct
Newton iteration met a singular matrix at an extracted resistor's inner node in an
aggressor's TIA, after which dynamic gmin stepping completed; in the overload deck
dynamic gmin stepping met one and true gmin stepping then completed. The runner had
failed a run on any singular-matrix line, so two runs whose operating points ngspice
had found gave no figure. The runner now lets a singular matrix pass only when a later
gmin or source stepping completes, which is the case where ngspice abandons that
attempt and solves the point by the next method. A singular matrix after the last
completed stepping, or with no completed stepping, still fails the run, and so does
every other error the runner knew.

28 Boost search at ss after the tracking bias
=============================================

With the extracted TIA and the tracking bias, training kept CTLE code 6 at ss, whose
span of 98 trim codes beat 92 at code 5 by more than the search's margin. Code 6 has the
taller eye but the narrower one (model 0.641 UI against 0.766 UI at code 5), and the
transistor lane's eye at ss fell from 0.672 to 0.656 UI (CI run of f6c1e3d). A
neutralisation of 1.9 in LA stage 3 gave the same 0.656 UI. The table's decisions were
judged over 0.1 UI either side of the eye centre, less than the 0.063 UI by which the
model's eye is wider than the transistors' at ss (model document, section 10.2). The
window is now 0.13 UI, so a code's span holds only trim offsets at which its eye stays
open over 0.26 UI. Training then keeps code 5 at ss, and the ss lane gave 294.0 mVppd
and 0.781 UI with no errors (lane bench on the working tree of 85d6e7c, extracted TIA).
The codes at tt and ff are unchanged.

29 CTLE second cut
==================

**Resistor tails against the TIA's bandwidth.** The first resistor-tail designs kept
the 160 um pair and cost the TIA 0.7 to 1.8% of its bandwidth at ss on the schematic
TIA bandwidth bench (1.133 to 1.146 GHz against 1.154 GHz). The TIA drives one input
only, so half of its signal is common mode, and a resistor to vss holds the sources'
common mode less firmly than a current source, so more of the pair's gate capacitance
reaches the follower. The extracted TIA has 0.7% of margin. A 140 um pair took 8 fF off
the input, and the extracted TIA bench then gave 1.020 GHz at ss against 1.007 GHz with
the first cut (``signoff sim signoff/tia.toml tia --corner ss`` on be3932b).

**Shared trim device in its linear region.** One trim device on the middle of a split
Rdeg cancels its own noise, but its current flows through half of Rdeg. With resistor
tails Rdeg is several kOhm, and the device sat at 13 to 160 mV of drain voltage, out of
saturation by 1 mV at ss and 65 mV at ss_cold, where it is no longer a current source.
Its diode at one thirteenth of its width also moved the output common mode up by 12 mV,
to 1.010 V at ff, because the loop's PMOS then carried twice its old current. The trim
devices went back to the sources, one a side, at about an eighth of the pair current at
ss (attempt 2 of the second cut).

**Longer bleed sources.** Bleed sources at L 0.75 um lowered their noise by 4 nArms,
but their gate took the bleed sink to -18 mV of margin at ss_bcs and left the bleed
itself 2 mV short at ff_hot_low. The bleed stays at L 0.5 um.

**Planted fault after the second cut.** In the second cut the resistor tails give most
of the degeneration, so Rdeg drawn a decade long no longer takes the model's eye under
its row. The patch still draws Rdeg alone a decade long, and the model bench at ss on a
copy of d082c07 with the patch left the long-run eye at 247.26 mVppd with code 5. The
fault is kept as a listed miss on the pending list. Drawing the tails a decade long as
well gave 138.4 mVppd (copy of be3932b), but that is three slips, not the one the patch
plants. The LA load slip (rufrx bit-by-bit model, section 12) is the circuit fault that
moves the model's row at every corner.

