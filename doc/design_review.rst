=====================================
rufrx design review
=====================================

1 Review of the plan
====================

The plan was reviewed before design by readers who had only the requirements and the
plan, and who worked concrete cases through it by hand. The table below keeps each
fault that they showed, the fix, and the test or run that covers it. A run that is not
written yet is named as planned.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Eight latches written every 0.4 ns leave all bits stable for 0.4 ns, and
       clk_div rises within two gate delays of a write, so a bit joins the wrong word
       at ss.
     - serious
     - Each demux aligns its pair with a third latch, so the pairs change at 2.4 to
       3.6 ns and share 2.0 ns. clk_div divides clk3 and rises mid-window.
     - lane bench, rows retime_setup and retime_hold (at least 0.5 ns), every corner
   * - R2
     - A 0.4 V load drop and an NMOS follower put the TIA output at 0.1 to 0.2 V,
       which cuts off the NMOS CTLE pair.
     - serious
     - The TIA's PMOS followers are AC coupled and biased to 0.80 to 0.86 V. Every
       interface's level and headroom is tabulated at every corner.
     - operating-point bench, row least_headroom (at least 50 mV), every corner
   * - R3
     - Balance of ones and zeros on live PRBS7 ends calibration at the upper eye edge,
       and the search starts before the checker has locked.
     - serious
     - Calibration accepts a code inside the eye, the checker locks before the search,
       and the search centres trim between the edges it finds.
     - logic bench cases typical and offset_half (final trim within 2 codes of the
       eye centre) and the model's tables at tt, ss and ff; the bench checks that the
       checker locks before the search starts
   * - R4
     - Noise without the dummy half and the CTLE's noise gain comes to 520 to
       600 nArms against 450.
     - serious
     - Dummy output filtered at 10 MHz, every term through the code 4 noise gain at
       85 C. The CTLE decodes its code into a thermometer bank, so code 4 sits in the
       middle of the span (5.7 dB at ss) rather than near its top.
     - noise bench at every corner, row input_noise: 398, 427 and 357 nArms at tt,
       ss and ff after the CTLE's third cut (586, 610 and 525 before it)
   * - R5
     - A long common-gate device limits the TIA to 1.0 GHz, and detector, TIA and LA
       lose 10.7 dB at 1.25 GHz against 8 dB of boost.
     - serious
     - TIA target 1.0 GHz, CTLE code 7 at least 11 dB at ss.
     - ctle_ac bench (boost at every code, every corner); the drawn TIA's own row,
       bandwidth at least 1.0 GHz on its extraction, met at tt and ff and pending at
       ss (0.89 GHz), where the CTLE makes up the difference
   * - R6
     - A noiseless binary search ends a step past the null, and four slicers balance
       at their middle offsets, 15 to 18 mV against 12 mV.
     - serious
     - 9-bit DAC of 0.25 mV at the LA input, slicer sigma at most 3 mV.
     - offset bench (bench/offset.tcl), row trim_offset over 20 fixed mismatch seeds
       at every corner; at tt the residual was 0.52 to 6.89 mV
   * - R7
     - At 22 to 222 uA the aggressors' common-gate devices turn off and their inputs
       move by up to 1 V, coupling 20 to 50% of a victim bit.
     - serious
     - The main half sinks the mean photocurrent in a slow loop, and a clamp holds the
       drain when the current is low.
     - lane bench, rows aggressor_a_input and aggressor_b_input (at most 50 mV)
   * - R8
     - The logic's search on transistors costs 23 CPU hours for 20 seeds.
     - moderate
     - The search runs in one transient, in steps that settle 1.2 ns and take one
       decision from each slicer, and the rule alters the trim sources between
       steps.
     - offset bench figure cpu_s: 130 to 202 CPU s a sample at tt, about 2.8 CPU
       hours for the 60 samples, against a CPU minute a sample planned
   * - R9
     - At 1.6 mApp even the zeros exceed the common-gate current.
     - moderate
     - None yet. The overload bench confirms it at ss: 29 bit errors of 135, the
       input swinging from 0.29 V to the ESD diode at 1.82 V (rufrx overload at
       1.6 mApp, section 4). The stretch row stays unmet until an input clamp and a
       wider sink loop are designed.
     - overload bench, stretch row overload
   * - R10
     - One CPU second a bit is optimistic for the lane with three TIAs.
     - moderate
     - Measured at 3.7 to 4.4 CPU s a bit, so a lane run of 320 bits costs about
       25 CPU minutes. CI runs the corners at once.
     - lane bench figure cpu_s_per_bit

2 Second review
===============

A second reading of the plan and the specification, again without simulation, found
the cases below. Case S1 was run on the start-up bench. Cases S2 to S4 are cases of the
logic bench. Case S5 concerns the flow, whose constraints on ``data[7:0]`` hold its
fix.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The demux dividers have no reset, and an asynchronous release between the clk0
       and clk1 edges starts demux 0 a cycle late, so the words hold bits
       4,1,2,3,8,5,6,7. Without a synchroniser, six of eight release times spread over
       1.6 ns gave words out of order at tt.
     - serious
     - rstsync synchronises the release to clk0 and passes it on through clk1, clk2
       and clk3, so every divider and clkdiv leave reset in clock order.
     - startup bench, row reset_order, every corner
   * - S2
     - Offset calibration over 16 words accepts a code half an eye off centre, which
       makes one error in 127 bits.
     - serious
     - Count over 127 words and accept a code within 8 of 32 more ones than zeros.
     - logic bench case offset_half, where trim code 256 lies 4 codes outside the eye
       and calibration must move and land inside it
   * - S3
     - A lock or search time-out loads the default trim code over a good calibration,
       and 20 mV of offset returns at the slicers.
     - serious
     - Restore the calibrated trim code after a lock or search time-out.
     - logic bench case search_timeout (calibrated trim 320 restored, default CTLE
       code loaded, data checked error-free)
   * - S4
     - A lock time-out skips the boost search on a part whose eye is closed at the
       default code.
     - serious
     - Calibrate and lock again at the next code, and fail only after all eight.
     - logic bench cases closed_default (closed at the default code, open at code 7),
       cal_timeout (retries wrap modulo 8) and dac_high and dac_low (every code fails,
       the lane keeps running with its flags set)
   * - S5
     - No check covers the logic's clock tree when it captures data, so 0.5 ns of
       hold and 0.6 ns of tree delay take bits from the next byte.
     - serious
     - Constrain data[7:0] in the flow by the lane's worst data window against
       clk_div.
     - flow bench, rows setup_slack_slow, hold_slack_slow, setup_slack_fast and
       hold_slack_fast: ``flow/core.sdc`` gives ``data[7:0]`` input delays of 1.059 ns
       (min) and 2.339 ns (max) against ``clk_div`` at the port, from the lane bench's
       worst window at tt, ss and ff, and the routed logic is timed with its
       propagated tree (data hold slack 0.782 ns at slow and 0.929 ns at fast in the
       work-tree run of 2026-12-21, rufrx logic, section 7)

3 Review of the remaining plan
==============================

After the first transistor lane, the plan for the logic, the model, the corners, the
layout and the flow was read again against the lane as built, without simulation. The
table below keeps each fault that the reading showed and the run that now covers it.

.. list-table:: Findings of the review of the remaining plan
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The boost search sees height only, and codes whose spans differ by a few trim
       codes decide between an eye that meets the width row and one that misses it.
     - serious
     - A higher code replaces the kept one only when its span is wider by more than
       the margin register (4 codes). The margin alone did not hold at ss, where code
       6 (184 mVppd, 0.47 UI in the model) beat code 5 (163 mVppd, 0.64 UI) by 8
       codes. The model's table therefore takes each decision as the worst over
       0.1 UI either side of the eye centre, so a span counts only trim codes at which
       the eye is open over 0.2 UI.
     - logic bench cases margin_one, margin_equal, margin_over and margin_reverse;
       lane rows eye_height and eye_width at every corner on the code that the logic
       chose
   * - T2
     - Transient characterisation and 60 offset samples would take CI to 35 to 42
       minutes.
     - serious
     - The model's pulse responses come from AC analyses, one session a corner. The
       offset search steps on transistors in one short transient. The extracted TIA
       is simulated without its capacitors under 0.05 fF, which had tripled the
       lane's transient time. CI took 37.8 minutes on 90961be against the 30 aimed
       at, and 22.3 to 29.1 minutes in the CI runs of c2a1f64, 20aaeec and a1defe8
       (rufrx sign-off time, sections 5 and 7).
     - CPU figures printed by every bench (``cpu_s``, ``characterise_cpu_s``)
   * - T3
     - A stand-in that adds trim after the limiter reaches the eye edge in 47 codes
       where the lane needs 62.
     - serious
     - The model's table holds, for each code, slicer and bit, the trim code at which
       the decision flips, found through its own limiter with the trim entering ahead
       of it. The stand-in compares integers.
     - logic bench cases model_tt, model_ss and model_ff, and the calibration-failure
       cases dac_high and dac_low
   * - T4
     - The extracted TIA is flat and renumbered, so the operating-point walk by
       instance name finds no device.
     - serious
     - The operating-point bench places every device of an extracted block on the
       schematic's by gate, bulk, drain and source nets (either way round), length and
       summed finger width, reports it under the schematic's name with the worst of
       its fingers, and fails on any device that it cannot place either way.
     - operating-point bench, row least_headroom at every corner on the extracted
       TIA; tests of the placement in tests/test_oppoint.py
   * - T5
     - One pole at the LA's bandwidth puts the model's eye centre 0.1 UI early.
     - serious
     - The limiter's delay is fitted apart from its pole, on the LA input amplitudes
       that the lane sees (up to 64 mVppd), and the lane compares the two eyes each at
       its own best phase.
     - lane row model_phase (at most 0.05 UI) at every corner

4 Review of the release
=======================

After the release run, the lane as built was read again against its recorded runs,
without simulation. The finding below is the one that concerns the cost of sign-off.
The others of that reading concern the TIA, the CTLE, the LA and the bias, and are
kept with the changes that answer them.

.. list-table:: Finding of the review of the release on sign-off cost
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - CI took 93 minutes on 8 cores in one run and 119.3 minutes in a review run of
       the same design, against 120 at which CI is stopped, about 9.5 CPU hours. The
       offset bench cost 97 to 153 CPU s a sample against a planned minute, and the
       lane bench at tt took 57 minutes with its characterisation.
     - serious
     - Budgets of 40 minutes on 8 cores and 5 CPU hours (aiming at 30 minutes and
       4 hours), every saving measured at one corner for its effect on the figures
       (doc/signoff_time.rst, section 3).
     - CPU table printed by ``make check``; CI run of 90961be, 2268 s (37.8 minutes) and 3.26 CPU hours, both budgets met and the 4-hour aim too, the 30-minute aim not (rufrx sign-off time, section 5)

The findings of that reading on the TIA are answered by the TIA's second cut, as the
table below keeps.

.. list-table:: Findings of the review of the release on the TIA
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The crosstalk closure at ss is 29.7% against 25%. The bench's own split gives
       1.5% without the capacitance between bond wires and 32.4% without their mutual
       inductance, so the capacitive path carries nearly all of it, and it follows the
       aggressor's TIA input (24 mV at ss). The three recorded attempts only resized
       the common-gate device and the booster.
     - serious
     - Each lane cancels the coupled current in its neighbours with 4.9 fF from its
       booster's cascode source, sized for the least closure because that node lags
       (rufrx crosstalk bench, section 6; rufrx design failures, section 22).
     - crosstalk bench at every corner, codes 4 and 7; CI run of d51fed2, 9.05, 7.85 and 7.81% at tt, ss and ff on the extracted TIA
   * - X2
     - The drawn TIA reaches 0.89 GHz at ss against its own 1.0 GHz row, and 1.04 GHz
       with no wiring on the drain and follower nets, so the circuit has no margin.
       The layout is one row under buses that span 386 um (1108 fF of wiring).
     - serious
     - At the drain node a narrower load, a clamp of half the width, a shorter
       gate-resistor segment and a load 4% lower (1.153 GHz at ss on the schematic
       with the neighbours' loads); a compact redraw with the fast nets local (rufrx
       TIA layout). The noise that the wider band costs is paid by a booster at 1.5
       times its current (rufrx design failures, sections 14 and 23).
     - TIA configuration's bandwidth row at every corner on the extraction; CI run of d51fed2, 1.284, 1.004 and 1.555 GHz at tt, ss and ff, SIGNOFF PASS for the TIA

The findings of that reading on the CTLE, the LA and the bias are answered by the bias
that tracks the passives, as the table below keeps.

.. list-table:: Findings of the review of the release on the CTLE, the LA and the bias
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The CTLE's boost does not follow the passives. Its pair current copies the fixed
       iref while Rdeg moves about 9% and the MIMs about 10%, so code 7 fell to
       10.56 dB at ss_bcs and 10.82 dB at ff_hot_low against 11.
     - serious
     - The CTLE's pin takes the tracking output of the bias block, vdd / 4 over an
       rppd, so its pair current follows its loads; branch 7 has twice its MIM area
       (rufrx block interfaces, section 2; rufrx crossed corners, section 7).
     - CTLE bench at every corner and crossing; code 7 at 11.43 dB or more at the
       crossings (make crossed on 3e8e25d) and 12.16 dB at ss (schematic)
   * - C2
     - The CTLE's input has a negative real part at high codes, and its bench drove
       it from an ideal 300 Ohm source below the follower's 1/gm with ideal bias.
     - moderate
     - The CTLE bench drives every code through its own pads, TIA and bias block,
       and prints each code's peaking and the input admittance at codes 0 and 7
       (-0.10 to -0.27 mS and 128 to 148 fF differential at code 7 over the seven
       corners).
     - CTLE bench (rows boost_low and boost_high) at every corner in CI, and at the
       crossings in make crossed
   * - C3
     - Stage 3 of the LA over-neutralised, 1.5 to 2 dB of peaking at 1 GHz on stage 2
       by hand, checked at one point.
     - moderate
     - A stage bench sweeps gain and input admittance to 10 GHz at every corner. It
       measured 1.2 dB at ss and 1.73 dB at ss_cold at a neutralisation of 1.9, which
       is now 1.6 (0.65 dB at ss, at most 0.96 dB at every corner, 6% less LA
       bandwidth at ss).
     - LA stage bench at every corner and crossing (stage 2 peaking at most 1 dB in
       make crossed)
   * - C4
     - The trim step follows a fixed unit current while stage 1's gain follows its
       loads, so the range was 61.7 to 63.6 mV at the crossings against 64.
     - moderate
     - The trim DAC's pin takes the tracking output, so its unit current follows
       stage 1's current.
     - LA bench at every corner and crossing; range 66.9 mV or more (make crossed on
       3e8e25d) and 74.3 mV at ss
   * - C5
     - The bias bench loaded every output with a diode near 0.8 V, where the pins sit
       at 0.32 to 0.45 V.
     - minor
     - Each output is loaded by its receiving block's own bias device, the tracking
       law is measured against the rppd's own value, and the loop's gain and phase
       margin and a supply-ramp start-up are benched.
     - bias bench at every corner and crossing; the bias_startup row in CI with its
       planted fault

5 Review of the second cut
==========================

Section 10 of the plan, written after the release run, was read against the lane as
built, without simulation. The findings on the TIA are kept in the first table below
and the one on the cost of sign-off in the second.

.. list-table:: Findings of the review of the second cut on the TIA
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Cancelling from the neighbour's regulated gate fails at ss: its gain is about
       3.5 there against 5 at tt and 7.5 at ff, and its pole sits near 1 GHz, which
       leaves 50 to 80% of the coupling above 600 MHz.
     - serious
     - Cancellation from the booster's cascode source, whose gain is a ratio of two
       devices on one current (-1.23, -1.45 and -1.64 at ss, tt and ff). Its pole
       proved to be near 2.5 GHz, not 8 GHz, so the capacitor gives up half of the
       low-frequency match for the least closure at code 7. Each capacitor sits at the
       lane that drives it, the run carries the neighbour's input, and an edge lane ties
       its outer port to its own dummy input.
     - crosstalk bench at every corner, codes 4 and 7; CI run of d51fed2, 9.05, 7.85 and 7.81% at tt, ss and ff on the extracted TIA
   * - V2
     - The TIA's changes compete for one input node and one booster, and noise at ss
       reaches about 447 nArms against 450 by hand.
     - serious
     - The input node, regulated gate and drain are budgeted in fF and nArms in the
       TIA's header. The changes first took the schematic to 510 nArms at ss; a booster
       at 1.5 times its current in a 1.5 times wider device, a narrower sink device and
       runs of 15 fF brought it back, and the final circuit gives 474 nArms on the
       schematic without wiring and 443 nArms extracted at ss.
     - noise bench at every corner; CI run of d51fed2, 420, 443 and 380 nArms at tt, ss and ff on the extracted TIA
   * - V3
     - A constant-gm reference gives a current that follows T / R in weak inversion,
       a third higher at ss_bcs and ff_hot_low, which moves the LA loops and the CTLE
       tails the wrong way, and the TIA's crossed misses stay on iref.
     - serious
     - The tracking reference forces vdd / 4 across an rppd, so the CTLE, LA and trim
       pins follow vdd / R with 50 uA at ss. The TIA keeps a copy of iref, and its own
       crossed misses are answered in the TIA by an rppd sink on a servoed foot and a
       follower level from a replica PMOS.
     - bias bench, CTLE and LA benches and operating point at every corner and
       crossing; least headroom 56.3 mV or more at the crossings on the extracted TIA
       (make crossed on 3e8e25d); the bias_startup row
   * - V4
     - A one-sided overload clamp carries 0.35 to 0.4 mA of mean current under PRBS7
       and moves the sink loop's equilibrium, which 36 settling bits cannot follow.
       The aggressor lanes carry the same TIA and must not trip it.
     - serious
     - Not yet in the lane. A clamp symmetric about the input's level (a shunt to a
       replica of that level, with a fast detector), a switch across the sink loop's
       degeneration for the mean and a drift check of the loop in the overload bench
       were run on the schematic of an unlanded branch: 0 errors at ss with a drift of
       -1.1%. The detector is referred to the supply, so the threshold lies above 400
       uApp at ss and near 300 uApp at ff, and the shunt costs 0.4 to 0.8% of noise
       (rufrx overload at 1.6 mApp, section 6).
     - overload bench (stretch) at ss on the lane as built, 40 bit errors of 135 in the CI run of d51fed2; attempt
       records overload 1 to 3

.. list-table:: Finding of the review of the second cut on sign-off cost
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V5
     - The measured total is about 7.5 CPU hours, and what the first plan kept costs
       5 to 7 CPU hours at its most favourable figures, so 4 CPU hours cannot be met
       by settings alone. The overload bench starts after about 26 minutes of earlier
       rows and ends near 51 to 57 minutes.
     - serious
     - At most 5 CPU hours, aiming at 4, from what moves: one compared PRBS7 period
       in the lane run, cheaper characterisation (one operating point by gmin stepping
       for every analysis, one logarithmic AC sweep a source), offset samples near
       35 CPU s, shorter crosstalk runs, and the overload bench's training and
       transient at the lane's new cost. Every saving is measured at one corner and
       every row at all three corners in the CI run. The offset samples came to 41 to
       63 CPU s by leaving the demultiplexers out and by clocks that set no
       breakpoints, with the slicers still clocked through every code.
     - CPU table printed by ``make check``; CI run of 90961be, 3.26 CPU hours, every row re-measured at tt, ss and ff; the overload bench started 21 minutes in and took 11 (rufrx sign-off time, sections 3 and 5)

6 Review of the second cut as landed
====================================

The landed second cut was run again from a clean clone, its ss waveforms were read, and
the trained lane was run at ss on variants of the detector, the package and the
stimulus. The findings and their state are given below. An entry marked open has no
fix in the lane yet.

.. list-table:: Findings of the review of the second cut as landed
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The CTLE's degeneration resistor drawn a decade long left the model's long-run
       eye at 153.6 mVppd at ss, above the row's 150, so no circuit fault moved a
       row of the model.
     - serious
     - The LA stage's load resistors drawn with width and length swapped take the
       model's long-run eye to 44.63, 20.37 and 59.58 mVppd at tt, ss and ff (model
       benches on copies of a1defe8), far under 150 at every corner, and that fault is
       caught in CI. The old slip is kept and, with the CTLE's second cut, leaves
       247.26 mVppd at ss, so it is a listed miss on the pending list.
     - faults la_load_swapped (caught) and ctle_degeneration_decade (pending) on
       ``model_eye_height``, CI run of 2fe4744; rufrx bit-by-bit model, section 12
   * - L2
     - The model's eye was 0.047 UI wider than the transistors' at tt and ss and
       0.032 at ff, while the heights agreed.
     - serious
     - The width was lost in LA stage 2, one unit driving stage 3's three, whose delay
       then followed the data. Stage 2 now has two units, and eye edges are
       interpolated between phase steps. The project row of at most 0.03 UI is met
       at 0.014, 0.026 and 0.008 UI at tt, ss and ff.
     - ``model_width`` row at every corner, CI run of 2fe4744; rufrx bit-by-bit model,
       section 10.2
   * - L3
     - One PRBS7 period of the transistor lane hides the long run's narrower eye at
       ss (0.625 UI in the model, near 0.58 UI less the model's optimism).
     - serious
     - Training judges each code's span over 0.13 UI either side of the eye centre
       and keeps CTLE code 5 at ss. The project row on the long-run width less the
       measured difference is met at 0.849, 0.730 and 0.862 UI at tt, ss and ff
       against 0.6.
     - ``model_long_run_width`` row at every corner, CI run of 2fe4744; rufrx design
       failures, section 28
   * - L4
     - Margins on the slow side are a few percent, and the CTLE gives 194 of the
       443 nArms at ss at code 4 and 1.57 of 4.6 pJ/bit at tt.
     - moderate
     - The CTLE's second cut gives 144.3 nArms at ss and draws 2.42 mA (1.16 pJ/bit)
       at tt. The noise at ss is 426.4 nArms, within the aim of 428, and the least
       headroom 61.7 mV, within the aim of 60, after the TIA's follower level moved to
       0.42 of the supply. The TIA's bandwidth at ss is 1.021 GHz against the aim of
       1.05 GHz, which stays open (TIA margin, attempts 1 to 7).
     - noise, oppoint and TIA bandwidth benches at every corner, CI run of 2fe4744;
       rufrx datasheet, section 9
   * - L5
     - The README's results came from two trees.
     - minor
     - The README holds one results table, which ``make datasheet`` generates from a
       named sign-off run, now the CI run of a1defe8 on a clean clone. The eyes,
       margin scan and training trace are redrawn from that run and the detector
       response and layout from the tree of 62a2279, and each caption names its run.
       The tables of older runs are in rufrx sign-off time, section 8.
     - README, sections 2 and 8; tests of the README's generator

7 Review of the third cut and the array
=======================================

Two findings of the review of the third cut concern the lane alone, and their state is
given below.

.. list-table:: Findings of the review of the third cut on the lane
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A3
     - The model's width error does not follow the TIA's bandwidth, so a change of
       bias moves the model and the transistors alike and cannot remove it.
     - serious
     - The error was a circuit effect that the model leaves out: LA stage 2's delay
       under stage 3's load followed the data. With stage 2 at two units the
       difference is 0.014, 0.026 and 0.008 UI, and both width rows are met.
     - ``model_width`` and ``model_long_run_width`` rows, CI run of 2fe4744
   * - A4
     - A CTLE scaled in impedance trades noise power one for one against current, so
       neither 130 nArms at ss nor 1.2 pJ/bit at tt is reached by scaling.
     - moderate
     - Resistor tails carry most of the pair current, so their noise is that of the
       degeneration they give, and gm Rdeg is as low as code 7 allows. The second cut
       gives 144.3 nArms at ss at 1.163 pJ/bit at tt, which meets the energy budget
       and the fallback of 150 nArms, and misses 130 nArms after six recorded
       attempts. The boost is within 0.05 dB of flat at code 0 and at least 11.57 dB
       at code 7 at every corner and crossing.
     - ``tclsh bench/noise_split.tcl`` and ``bench/ctle_ac.sp`` on be3932b (rufrx
       datasheet, sections 8 and 9); rufrx attempts, CTLE noise share, second cut
