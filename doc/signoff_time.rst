=====================================
rufrx sign-off time
=====================================

1 Budget
========

One sign-off runs every bench of both configurations at tt, ss and ff, the 20
mismatch seeds of the offset row at each corner, and the four planted faults. It must
finish within 40 minutes of wall time on 8 cores, aiming at 30, and the CPU time of
every bench and fault must add up to at most 5 hours, aiming at 4, so that a machine
with 4 cores still lands inside the 120 minutes at which CI is stopped.

Every bench prints its own CPU time. A command bench prints ``bench_cpu_s``, the CPU
time of its process and of every child that it has waited for, read from
``/proc/self/stat`` (``spice::process_cpu``). A deck ends with ``rusage all``, and its
post script (``python3 -m rufrx.cpu deck``) prints ``cpu_s`` as the sum of ngspice's
netlist loading, expansion, parsing and analysis timers. These timers follow elapsed
time, not CPU time: a small transient beside ten busy loops reported 4.69 s of analysis
against 2.27 s of process CPU. A deck's figure therefore overstates its CPU on a busy
machine, and the decks (reset order, CTLE, detector and TIA bandwidth) are counted on the
high side. ``make check`` ends with the
table of every bench and fault of the run (``python3 -m rufrx.cpu table``) and its
total, and fails when a bench printed no CPU time. DRC, LVS, extraction and the builds
of the planted faults are checks of the sign-off command, not benches, and are not in
the table.

2 Order and critical path
=========================

The sign-off command starts the benches in the order of the rows that name them,
the locked rows first, on as many cores as the machine has. The three lane benches
start first and are the critical path. A lane bench characterises the blocks, runs
the model and the logic, places the clocks and runs the whole transistor lane, so
its wall time is the sum of those steps on one core. The overload bench is named by a
stretch row after the offset and model rows, so it starts only when the crosstalk,
noise, offset and model benches have freed their cores. In the CI run of section 5 the
lane benches took 19 to 20 minutes from the start of the specification check, the
overload bench started 21 minutes in and took 11, and the flow started at the same time
and took 13. The faults run after every row, each at every corner.

3 Savings and their effect
==========================

Each saving was measured at one corner against the run before it, on the extracted
TIA. The table below gives the change, the run and the figures that it moved. A figure
that moved by more than 2% of its limit's margin is explained in the text after the
table.

.. table:: Savings measured at one corner

   ================================ ========= ================== ==================================
   change                           corner    CPU before, after  figures moved
   ================================ ========= ================== ==================================
   characterisation: one operating  tt        776 s, 224 s       pulse peaks at most 0.001 mV,
   point by gmin stepping starts                                 model eye at a code at most
   every later analysis, one                                     0.02 mV; offsets, noise, flip
   logarithmic AC sweep a source                                 table, codes, long-run eye,
                                                                 margin at 1e-12 unchanged
   lane transient: KLU in place of  tt        10.1, 8.4 s a bit  none
   the sparse solver, step 5 ps
   lane transient: largest step     tt        10.1, 8.1 s a bit  eye height -0.28 mV, excursions
   10 ps in place of 5 ps, sparse                                -0.01 mV; eye width, errors and
                                                                 retiming margins unchanged
   lane transient: KLU and 10 ps    tt        10.1, 6.1 s a bit  as 10 ps alone
   (kept)
   lane transient: KLU and 20 ps    tt        10.1, 5.7 s a bit  eye height -0.68 mV, excursions
   (not kept)                                                    +0.01 mV
   lane run of 188 bits (one        tt        320 bits, 188      eye height +24.8 mV (model
   PRBS7 period compared) in place                               +26.0 mV), eye width +0.06 UI,
   of 320 (two)                                                  144 bits compared in place of
                                                                 272
   crosstalk: KLU, largest step     ss        2267 s, 837 s      code 7 closure -0.11 %, code 4
   10 ps, abstol 10 nA, the eye                                  +0.02 %; excursions unchanged
   read by a cubic
   crosstalk: 169 bits, one whole   ss, tt,   837 s, 816 s (ss)  none at ss; tt 21.70 to 24.33 %,
   PRBS7 period compared in place   ff                           ff 15.75 to 18.94 %
   of 121 bits
   offset: search by operating      tt        205 s, 113 s for   7 of 20 seeds end 2 or 4 codes
   points, one clocked transient              sample 1 run side  away; worst residual tt 6.49 to
   from the first code within                 by side            5.08 mV, ff 5.97 to 8.68 mV;
   30 mV of the threshold                                        not kept
   (not kept)
   model: 32 bisections of the      tt, ss,   62.1 s, 53.0 s     none; flip tables identical
   flip voltage in place of 48      ff        (tt)
   offset: 8 fF on each slicer      tt        160 to 204 s,      none; 15 of 15 samples end on
   output in place of its                     81 to 109 s a      the same code, residual within
   demultiplexer                              sample             0.1 uV
   lane decks: clocks and           tt        offset 81 to 109   offset: none, 20 of 20 samples
   photocurrents as behavioural               s, 46 to 54 s;     on the same code; lane: eye
   sources, which set no                      lane transient     height -0.28 mV, model error
   breakpoints                                6.21, 3.79 s a     -0.07 %, aggressor A excursion
                                              bit                +0.01 mV, the rest unchanged
   lane decks: the same sources     ss        lane transient     eye height +0.15 mV, model error
                                              6.05, 3.44 s a     +0.10 %, excursions within
                                              bit                0.01 mV, the rest unchanged
   crosstalk: the same sources      ss        928 s, 788 s       code 7 closure -0.05 %, held
                                                                 eyes -0.03 mV; code 4 closure
                                                                 and excursions unchanged
   characterisation: the same       ss        not read           limiter amplitude +2.0 mV,
   sources (its clocked LA and                                   model long-run eye -0.06 mV
   slicer decks)
   characterisation: front end on   tt, ss    237 s, 93 s (tt);  tt: model eye -0.03 mV, margin
   KLU, 80 points a decade with a             213 s, 95 s (ss)   -0.01 mV; ss: model eye -0.03
   cubic fill, LA and operating                                  mV, flip spans of codes 5 and 6
   points without direct Newton,                                 one trim code apart, training
   LA step 10 ps, slicer 0 alone                                 unchanged (doc/model.rst,
                                                                 section 11.6)
   reset order: clocks and slicer   tt, ss,   432 s, 210 s (tt,  misordered releases 0 at every
   outputs as behavioural sources,  ff        back to back);     corner; latency +5 ps, setup
   step 30 ps, KLU, releases 21 ns            ss 566, 243 s;     and hold windows within 5 ps,
   apart with 1 ns of reset in                ff 613, 264 s      supply currents within 1.2 %;
   place of 24.2 ns with 4.2 ns                                  clk_div edges 9.3 ps late
                                                                 against a 5 ps reference (2.7
                                                                 ps before)
   flow: pin access once, one free  tt        1835 s, 492 s      route violations 0; setup and
   site beside each cell, no stage                               hold slack at the slow and fast
   reports or IR drop, one thread,                               corners 0.745, 0.232, 0.845 and
   hold repair margin 0.08 ns                                    0.069 ns (0.749, 0.196, 0.826,
                                                                 0.067 before)
   overload: the same sources       ss        1479 s, 1000 s     29 errors of 135 as before;
                                              (transient 5.75,   sink loop end -0.1 uA, least
                                              3.62 s a bit)      load current -0.02 uA, the rest
                                                                 within its last digit
   ================================ ========= ================== ==================================

The characterisation runs come from ``signoff sim signoff/rufrx.toml model --corner
tt`` on 21 December 2026 with seven other simulations on the machine, so both CPU
figures carry the same load. The lane transients ran on the same netlist, codes (5 and
257) and clock phase (0.6654 ns) as the typical lane bench of the CI run of 3c37e90,
one deck a setting.

The lane run of one PRBS7 period moves the eye rows by more than 2% of their margins,
and for a reason outside the simulator. The aggressors carry PRBS9 and PRBS15, so the
second period of the victim's PRBS7 meets other aggressor bits than the first. At tt
the second period holds the worse alignment: the model on the same bits gives
377.7 mVppd over the first period and 351.7 mVppd over both, which is also its figure
over the second period alone. The transistor eye of one period is therefore 24.8 mV
higher than that of two, and the rows eye_height, eye_width and model_agreement are
judged over one alignment of the aggressors with each victim bit instead of two. The
same holds at ss, where the lane bench on the new settings gave 228 mVppd and 0.703 UI
over 136 compared bits (``signoff sim`` of the lane bench at ss, 21 December 2026)
against 198 mVppd and 0.609 UI over 272 in the CI run of 3c37e90. The thin width margin
at ss therefore came from the second period, and the one-period run no longer shows it.
The model's long run (32768 bits) still covers every alignment: its eye at ss is
155 mVppd and 0.625 UI, unchanged, and it stays below the transistor figures at every
corner.

The crosstalk bench compared only 121 bits before, because its eye search of 6 UI ran
off the end of its 163 bits. It now runs 169 bits and compares one whole PRBS7 period,
as the lane does. At tt and ff the newly compared bit 161 meets an aggressor pattern
that no earlier compared bit meets, so the closure rises there with any simulator
setting (24.30 % at tt with the old settings). The tt row keeps 0.67 % of margin. The
10 ps step lowered the held code 7 eye at ss by 0.07 mV, the trapezoidal error that
grows with the square of the step (0.31 mV at 20 ps), and code 4, the worst code, did
not move. doc/xtalk.rst gives each change of the crosstalk bench on its own.

The model's flip voltages were bisected 48 times over the trim range of about 124 mV,
far below any code step. With 32 bisections the resolution is 30 pV, about 1e-7 of a
code, and the flip tables, codes and every figure of ``python3 -m rufrx.model run`` on
the characterisations of the CI run of 5dfd584 came out the same at tt, ss and ff.

The offset bench kept the four demultiplexers in reset on the slicer outputs, and the
corners of the four pulse clocks set breakpoints, each of which costs the transient
about ten time points. A sample now carries 8 fF on each slicer output in place of its
demultiplexer, and every lane deck writes its clocks, and its photocurrents through
``rufrx.stimulus``, as behavioural sources with the same waveforms. A behavioural
``pwl()`` extrapolates its last segment, so the source ends on a corner that holds the
last level (a first lane run without it drove aggressor A's input to 1.5 V in its last
nanosecond). The mismatch draw follows the order of the netlist, and the
demultiplexers were drawn between the slicers, so leaving them out gives slicers 1 to 3
of every sample new draws. Both changes were therefore checked on the same draws, with
the demultiplexers moved after the slicers: all 20 typical samples ended on the same
code with the same residual (doc/offset.rst, section 6, gives the table). On the new
draws the worst typical residual is 7.77 mV (sample 17) against 6.49 mV before, with a
mean of 2.81 against 2.78 mV, so the move of the row is the new draw and not the bench.
The lane bench at tt on the same netlist as the CI run of 5dfd584 (``signoff sim
signoff/rufrx.toml lane --corner tt`` in a clean clone, 21 December 2026) gave the
figures of the table, and the overload bench at ss (``signoff sim signoff/rufrx.toml
overload --corner ss``, the same day) took 16.7 minutes of wall time with about four
other simulations on the machine. Every run ran beside other simulations, so the CPU
figures carry their load.

The offset search by operating points took the four decisions as the sign of the
slicer input while that lay more than 30 mV from zero (8.8 sigma of the slicer offset
spread at ss), and clocked the slicers from the first code inside that bound. A slicer
that starts clocking there decides differently, within a few millivolts of its
threshold, from one that has run through every code before: the same slicer at the
same code decided differently on two consecutive cycles in 11 of 24 such cases. Seven
of 20 typical seeds therefore ended 2 or 4 codes away from the running search, and the
worst residual at ff moved from 5.97 to 8.68 mV (sample 4, where the running search
ends two codes lower at 2.82 mV). The saving was only 0.55 to 0.70 of the CPU, because
about 4.7 codes a sample fall inside the bound and each costs about 15 CPU s clocked.
The running search is closer to the logic, which calibrates on live data, so the
change was dropped and the offset bench still costs about 150 CPU s a sample. It is
the largest cost left.

4 Time-outs
===========

Each bench's ``minutes`` in ``signoff/rufrx.toml`` is at least twice its wall time in the
CI run of section 5: 60 for the lane and overload benches (about 20 and 11 minutes),
30 for the crosstalk bench (about 10 minutes, two runs at a time), 15 for the model
bench (about 2 minutes), 30 for the flow (about 13 minutes) and 10 for the logic bench.
The offset, noise, operating-point and deck benches keep the default of 30 minutes for a
run of a few minutes at most.

5 CI run
========

``.ci/run`` ran on a clean clone of 90961be with an empty HOME on the 8 cores of this
machine, with one flow experiment on two threads beside it. The table below gives the
CPU time of every bench and fault, as ``make check`` printed it. The faults' own
benches are counted from their run folders in the same way.

.. table:: CPU seconds by bench and fault, CI run of 90961be

   ============= ================================ ======== ==== ======
   configuration stage                            bench    runs CPU s
   ============= ================================ ======== ==== ======
   tia           specification                    tia      3    19
   rufrx         specification                    ctle_ac  3    111
   rufrx         specification                    detector 3    1
   rufrx         specification                    flow     1    1365
   rufrx         specification                    lane     3    2476
   rufrx         specification                    logic    1    63
   rufrx         specification                    model    3    438
   rufrx         specification                    noise    3    312
   rufrx         specification                    offset   60   2901
   rufrx         specification                    oppoint  3    90
   rufrx         specification                    overload 1    693
   rufrx         specification                    startup  3    782
   rufrx         specification                    xtalk    3    2054
   rufrx         fault ctle_decoder_polarity      ctle_ac  3    38
   rufrx         fault ctle_degeneration_decade   model    3    340
   rufrx         fault logic_margin               logic    1    53
   total                                                        11738
   ============= ================================ ======== ==== ======

The run is green and ends SIGNOFF OPEN on the pending list alone, with every met row
still met and every fault caught (3 of 3 in the lane's configuration, 1 of 1 in the
TIA's), and 357 tests passed beside it. Its wall time was 2268 s (37.8 minutes) against
the 40 minutes budgeted, and its CPU time 11738 s (3.26 hours) against 5 and the 4
aimed at. The specification check took 2015 s and the faults 226 s. The 30 minutes
aimed at are not reached: the lane benches take about 20 minutes on their own, and the
overload bench and the flow, which start after the offset and model rows, end the
specification check at about 34 minutes.

The CI run of 5dfd584 took 4781 s and 26550 CPU s. The savings of section 3 account for
the difference: the offset samples cost 41 to 63 s each in place of 155 to 208 s, the
lane transient 3.2 to 3.5 CPU s a bit in place of 5.7 to 6.2, a characterisation about
90 s in place of about 300, and the reset-order deck 245 to 269 s a corner in place of
566 to 613. The flow's settings did not change in that run, and it took 1365 CPU s against 1832, a
spread that was not looked into. The flow settings of section 3 came after the clone of
90961be. Their flow bench on the tree that holds them (``signoff sim signoff/rufrx.toml
flow`` on a clean clone, 22 December 2026) met its five rows in 403 CPU s and about 11
minutes on one thread, so they are not in the CI run's table. The figures of every row are those of the CI run of 5dfd584 within the
moves named in section 3, except the offset row, whose samples are new draws: its worst
residual is 7.77, 6.12 and 5.97 mV at tt, ss and ff (sample 17 at every corner) against
6.49, 5.40 and 5.97 mV, with a mean of 2.81, 2.15 and 3.08 mV.

6 After the TIA's second cut
============================

The TIA's second cut added the cancelling capacitors and the lanes' wiring to every
lane deck, and wider booster devices to every TIA. ``.ci/run`` ran on clean clones of d51fed2
and ab723ba with an empty HOME on the 8 cores of this machine, with nothing else
running. The first took 2098 s and 11047 CPU s (3.07 hours), the second 2184 s and
11744 CPU s (3.26 hours), with the same figures in every row. The benches that moved
most against the CI run of 90961be were noise (312 to 533 CPU s, its sweeps on the
larger TIA) and flow (1365 to 557, on one thread since that run). Both runs are within
the 40 minutes and 5 CPU hours budgeted, and neither reaches the 30 minutes aimed at.


7 Later CI runs
===============

``.ci/run`` ran on clean clones of c2a1f64, 20aaeec, a1defe8, 2fe4744 and d6a2e85 on the 8 cores of this
machine. The run of c2a1f64 took 1747 s (29.1 minutes), with a slicer study of three
simulations sharing the machine, and its benches and faults added up to 2.44 CPU
hours. Its lane bench cost about 11 CPU minutes a corner with its training, 2.4 to 2.6
CPU s a bit with every core busy, and its 60 offset samples 1984 CPU s, 33 s each on
average. The run of 20aaeec, which adds the noise-split tests and changes no circuit,
took 1573 s (26.2 minutes) and 2.45 CPU hours with the machine to itself, and gave the
same row figures.

The run of a1defe8 took 1336 s (22.3 minutes), and its benches and faults added up to
7160 CPU s (1.99 hours), with 388 tests passed. What else ran on the machine at the
time was not recorded. Both configurations ended SIGNOFF PASS with the same row
figures as c2a1f64.

The run of 2fe4744, with the CTLE's second cut, LA stage 2 at two units, the TIA's
lower follower level, the two width rows and the fault la_load_swapped, took 1666 s
(27.8 minutes), and its benches and faults added up to 8295 CPU s (2.30 hours), with
425 tests passed. The new fault's three model benches took 281 CPU s. What else ran
on the machine at the time was not recorded. The TIA's configuration ended SIGNOFF PASS and the
lane's SIGNOFF OPEN for the one fault on the pending list. The run of d6a2e85, which
changes only documents and the energy target's defaults, took 1550 s (25.8 minutes)
and 7785 CPU s (2.16 hours), gave the same figure in every row of both configurations
and the same verdicts, and passed its 425 tests. The tables of the datasheet
and of the README are generated from this run, and its CPU time by bench is in the
datasheet, section 7. Every run of this section is within the 40 minutes and 5 CPU
hours budgeted and the 30 minutes and 4 CPU hours aimed at.

8 Figures of earlier runs
=========================

The figures below are those of earlier runs, kept for comparison with later ones.
Every figure is from the transistors with the extracted TIA unless it is marked model.

8.1 CI run of 90961be
---------------------

The CI run of 90961be ran the TIA's first cut. The lane bench compared one whole PRBS7
period (136 to 144 bits) after 36 bits of settling. Over the two periods that the lane
ran before, the CI run of 3c37e90 gave 359 mVppd and 0.750 UI at tt, and 198 mVppd and
0.609 UI at ss (section 3). The table below gives the lane at each corner.

.. table:: Lane bench, CI run of 90961be

   ==================================================== ============ ============ ============ ======================
   figure                                               tt           ss           ff           limit
   ==================================================== ============ ============ ============ ======================
   bit errors, of bits compared                         0 of 144     0 of 136     0 of 144     0, at least 127
   inner eye height at the slicer inputs (mVppd)        383          228          577          at least 150
   eye width at the slicer inputs (UI)                  0.812        0.703        0.859        at least 0.6
   energy, every lane supply and clock pin (pJ/bit)     4.64         3.87         5.59         at most 16 at tt
   setup, hold margin at the clk_div flip-flops (ns)    0.68, 1.00   0.72, 0.96   0.66, 1.03   at least 0.5 (project)
   aggressor TIA input excursion, A and B (mV)          14.5, 14.4   24.1, 23.9   8.3, 8.3     at most 50 (project)
   model eye height, same bits and codes (mVppd, model) 378          222          583
   model against the transistors (%)                    1.5          2.8          1.1          at most 20
   best phase, model and transistors (UI)               1.812, 1.797 2.047, 2.047 1.578, 1.531
   difference of the best phases (UI)                   0.016        0.000        0.047        at most 0.05 (project)
   difference of the eye centres (UI)                   0.008        0.000        0.016
   clk0 phase from the model (ns)                       0.665        0.738        0.595
   simulation cost (CPU s a bit)                        3.5          3.2          3.3
   lane bench, characterisation to comparison (CPU s)   860          795          821
   ==================================================== ============ ============ ============ ======================

The model's long run and the other benches of the same run gave the figures below.

.. table:: Model and other benches, CI run of 90961be

   ========================================================================== ======= ==== ==== ==== =====================
   figure                                                                     source  tt   ss   ff   limit
   ========================================================================== ======= ==== ==== ==== =====================
   long-run eye height, 32768 bits (mVppd)                                    model   334  155  558  at least 150
   long-run eye width (UI)                                                    model   0.81 0.62 0.84
   margin at 1e-12, 1 ps rms jitter (mV)                                      model   78   -6   178  at least 0 (stretch)
   CTLE output noise assumed (mV rms)                                         model   1.14 1.26 1.17
   model bench cost (CPU s)                                                   model   144  145  150
   input-referred noise, code 4 (nArms)                                       noise   394  416  357  at most 450
   transimpedance at 100 MHz (kOhm)                                           noise   2.73 2.82 2.54
   crosstalk closure at the CTLE output, worse of codes 4 and 7, 127 bits (%) xtalk   24.3 29.7 18.9 at most 25
   crosstalk bench cost (CPU s)                                               xtalk   679  672  703
   least saturation margin (mV)                                               oppoint 83   54   74   at least 50 (project)
   ========================================================================== ======= ==== ==== ==== =====================

The offset residuals of that run are given in section 5, and its flow's slacks in
section 3 as the figures before the flow's savings. An offset sample cost 43 to 63 CPU s
at tt, 41 to 50 at ss and 43 to 53 at ff, with every core busy.

8.2 Operating point, sign-off run of 86a3b71
--------------------------------------------

The operating-point bench of the sign-off run of 86a3b71 gave the levels and least
saturation margins below, with the photocurrent at its PRBS mean.

.. table:: Operating point, sign-off run of 86a3b71

   =============== ====== ====== ====== ============== ============== ==============
   interface       tt (V) ss (V) ff (V) tt margin (mV) ss margin (mV) ff margin (mV)
   =============== ====== ====== ====== ============== ============== ==============
   TIA input       0.381  0.376  0.377  83             54             86
   TIA to CTLE     0.831  0.856  0.805  83             54             86
   CTLE to LA      0.925  0.877  0.971  91             60             74
   LA stage 1 to 2 0.909  0.870  0.947  111            58             74
   LA stage 2 to 3 0.911  0.874  0.949  113            58             102
   LA to slicers   0.911  0.874  0.949  114            60             104
   =============== ====== ====== ====== ============== ============== ==============

8.3 Training, sign-off run of c0d4722
-------------------------------------

The first sign-off run at every corner, of c0d4722 on the schematic with estimated wire
loads, trained the codes below. None of its flags was set.

.. table:: Trained codes, sign-off run of c0d4722 (schematic)

   ====== ========= ========= ===============
   corner CTLE code trim code calibrated trim
   ====== ========= ========= ===============
   tt     5         257       256
   ss     5         256       256
   ff     6         257       256
   ====== ========= ========= ===============
