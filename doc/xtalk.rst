=====================================
rufrx crosstalk bench
=====================================

1 Bench
=======

The crosstalk bench measures how much of the victim's eye at the CTLE output is lost
when both neighbouring lanes run. The victim's bias block and ``afe`` (pads, TIA, CTLE
and LA) sit in the lane's bench environment: the three detectors, the three coupled
bond wires, both aggressor lanes on their own supplies and 50 uA of ``iref`` into the
bias block. The victim carries the lane's PRBS7 at 20 uApp (2.2 to 22.2 uA), and the
trim code is 256 as in the lane bench. The LA loads the CTLE as it does in the lane.
The slicers and their clocks are left off the LA output, three stages past the node
measured, to save simulation time.

The three lanes are wired as in the four-lane array. Each TIA feeds a copy of its
input, inverted, through a 4.9 fF capacitor into each neighbour's input (section 6).
The victim's two capacitors end on the aggressors' pads, and each aggressor's
capacitor toward the victim ends on the victim's pad. The aggressors are edge lanes,
so their outer ports are tied to their own dummy inputs. Each run between lanes
carries the input of the lane that it ends on, screened, and is estimated at 15 fF
(100 um of 0.2 um Metal3 over Metal2, with grounded Metal3 2 um to either side, from
the kit's extraction table).

Four transient runs of 169 bits are made at each corner, as the table below lists.
The held aggressors carry a constant photocurrent at the mean of their PRBS, so every
run starts from the same operating point, and the victim's bits are the same in all
four. Every PWL source starts at its mean, so the running aggressors begin at the same
operating point as well.

.. table:: Runs of one corner

   ========== ==================================================================
   CTLE code  aggressor photocurrents
   ========== ==================================================================
   4          PRBS9 and PRBS15, 22 to 222 uA, offset 0.37 and 0.71 UI
   4          held at 0.1222 mA and 0.1220 mA
   7          PRBS9 and PRBS15, 22 to 222 uA, offset 0.37 and 0.71 UI
   7          held at 0.1222 mA and 0.1220 mA
   ========== ==================================================================

2 Measurement
=============

The inner eye height of ``v(ctle_outp) - v(ctle_outn)`` is taken over bits 36 to 162,
one whole PRBS7 period of 127 bits after 36 bits of settling. The last 6 bits of the
run are the span of the phase search. Each run is read at its own best phase, found
among delays of 0 to 6 UI from the source in steps of 1/64 UI. The waveform is read at
each phase by a cubic through the four nearest time points of the run, so the height
does not depend on where ngspice placed its points. A point closer than 1.6 ps to the
one before it (a quarter of the phase step) is left out of the cubic. The closure at a code is
100 (1 - H\ :sub:`running` / H\ :sub:`held`), and ``closure_pct`` is the larger of the
two codes. The locked limit is 25% at every corner. A closed eye with the aggressors
held, a missing or garbled waveform table, a run that stops short and a table with
fewer than four distinct time points all fail the bench.

The bench prints the figures in the table below.

.. table:: Figures of the crosstalk bench

   ================================ =====  ========================================
   figure                           unit   meaning
   ================================ =====  ========================================
   ``height_running_codeN_mv``      mV     inner eye height, aggressors running
   ``height_held_codeN_mv``         mV     inner eye height, aggressors held
   ``closure_codeN_pct``            %      eye height lost at code N
   ``closure_pct``                  %      larger closure of codes 4 and 7
   ``closure_code``                        code that gives ``closure_pct``
   ``aggressor_a_excursion_mv``     mV     peak departure of aggressor A's TIA
                                           input from its starting level
   ``aggressor_b_excursion_mv``     mV     the same for aggressor B
   ``bits_simulated``                      bits in each run
   ``bits_compared``                       bits in each eye
   ``cpu_s``                        s      CPU time of the four ngspice runs
   ``bench_cpu_s``                  s      CPU time of the whole bench, analysis
                                           included
   ================================ =====  ========================================

3 Simulation settings
=====================

Each run is a transient on the KLU solver with a largest step of 10 ps and an abstol
of 10 nA. The deck has no slicers, so its fastest edges are the 50 ps photocurrent
edges. With a largest step of 5 ps every run took 2.3 to 2.9 Newton iterations at
each of 13500 to 14600 time points, none of them rejected, and the step bound every
point. Device loading took 72% of the run, the factorisation 16% and the solution 4%.
The settings were changed one at a time at ss on the extracted TIA, each against the
run before it, as the table below gives. H4 and H7 are the eye heights at codes 4 and
7 with the aggressors running and held, C4 and C7 the closures, A and B the
excursions of the aggressors' TIA inputs, and the iterations are the Newton
iterations of the four runs. The first row is the bench as it was (sparse solver,
largest step 5 ps, 163 bits, the waveform read by straight lines between its time
points). The first and last rows are runs of
``signoff sim signoff/rufrx.toml xtalk --corner ss`` on the work tree of 2026-12-21.
The second row reads the first run again, and the rows after it rerun the four decks
of the first by hand with one more change each. The CPU times were measured while other simulations shared the machine,
and the Newton iterations do not depend on that.

.. table:: Settings of the bench at ss, extracted TIA

   ======================== ======= ======= ======= ======= ======= ======= ======= ======= ========== =====
   change                   H4 run  H4 held C4      H7 run  H7 held C7      A       B       iterations CPU
                            (mV)    (mV)    (%)     (mV)    (mV)    (%)     (mV)    (mV)               (s)
   ======================== ======= ======= ======= ======= ======= ======= ======= ======= ========== =====
   as before                24.38   34.67   29.66   34.84   48.31   27.87   24.10   23.93   148228     2267
   cubic reading            24.39   34.67   29.65   34.84   48.32   27.89   24.10   23.93   148228     2267
   KLU                      24.39   34.67   29.65   34.84   48.32   27.89   24.10   23.93   148228     1820
   largest step 10 ps       24.38   34.66   29.65   34.85   48.25   27.76   24.10   23.93   81816      1153
   abstol 10 nA             24.38   34.67   29.68   34.85   48.26   27.78   24.10   23.93   60965      837
   169 bits                 24.38   34.67   29.68   34.85   48.26   27.78   24.10   23.93   63273      816
   ======================== ======= ======= ======= ======= ======= ======= ======= ======= ========== =====

The cubic reading changes no waveform. Straight lines between points 5 ps apart
read the top of a rounded eye low, by up to 0.012 mV here, and by 0.12 mV at code 7
held when every fourth point of the same run is kept. The cubic reads the thinned run
to within 0.001 mV of the whole one. KLU gives the same waveforms as the sparse solver
to the seventh digit of the table.

The largest step of 10 ps lowers the held eye at code 7 by 0.069 mV, and that
closure by 0.13%, while code 4 is unchanged. The move is the error of the trapezoidal
rule, which grows with the square of the step. At 20 ps the same eye lost 0.31 mV and
the closure at code 7 fell by 0.55%, about four times as much, so the runs at 5 ps
carry about a quarter of the move at 10 ps themselves. The waveforms at 10 ps differ
from those at 5 ps by 0.019 mV rms, most of which is a delay of 0.09 ps.

An abstol of 10 nA (default 1 pA) lets most time points end after two Newton
iterations, which brings the mean from 2.8 to 2.1 a time point. Loosening reltol or
vntol saved no iterations, so the third had been asked for by the absolute part of
the current checks. The abstol moved no eye height
by more than 0.007 mV and no closure by more than 0.03%. The extra 6 bits compare
one whole PRBS7 period (bits 36 to 162) in place of bits 36 to 156. They lengthen every
run by 4% and moved nothing at ss.

The settings below were tried at ss and not kept.

* A largest step of 20 ps: the closure at code 7 fell by 0.55% (27.34% against
  27.89%), at 0.32 of the iterations at 5 ps.
* A largest step of 50 ps with the step set by the truncation error (chgtol 1e-18):
  1900 to 3200 time points a run, and the held eye at code 7 fell by 1.2 mV.
* A reltol of 2e-3 or a vntol of 10 uV at 10 ps: 1% fewer Newton iterations or none,
  in the first 20 ns of the running deck at code 7.
* The held and running runs of a code in one ngspice session, which share their
  operating point because every source starts at its mean. Loading, parsing and the
  operating point take about 9 s of each run, so the saving would be about 2%.

4 Results
=========

The figures below come from the CI run of d51fed2, with the extracted TIA of its
second cut, the lanes wired as the array (section 6) and the settings of section 3.
The last two rows give the closure of the CI run of 5dfd584, before the
cancellation, and the aggressors' excursion in that run.

.. table:: Eye heights at the CTLE output and closure (extracted TIA)

   ================================ ======= ======= =======
   figure                           tt      ss      ff
   ================================ ======= ======= =======
   code 4, held (mVppd)             45.30   39.15   41.52
   code 4, running (mVppd)          41.20   36.08   38.27
   code 4, closure (%)              9.05    7.85    7.81
   code 7, held (mVppd)             52.48   50.53   48.80
   code 7, running (mVppd)          48.13   47.30   47.62
   code 7, closure (%)              8.29    6.38    2.43
   ``closure_pct`` (%)              9.05    7.85    7.81
   aggressor A input (mV)           14.85   27.73   8.17
   closure before cancelling (%)    24.33   29.68   18.94
   aggressor A input before (mV)    14.47   24.10   8.35
   ================================ ======= ======= =======

The row is met at every corner with at least 16 points to spare. The aggressors'
inputs swing a little more than before at ss (27.7 mV against 24.1 mV), and the
closure follows what the cancellation leaves of it (section 6). Before the
cancellation, two pairs of runs at ss and code 7 on copies of the bond-wire model,
with the schematic TIA, a 5 ps step and bits 36 to 156, gave 1.5% without the
capacitance between adjacent wires and 32.4% without the mutual inductance, so the
capacitive path carried nearly all of the coupling. The whole PRBS7 period raised the
closure at code 4 to 24.33% at tt and 18.94% at ff in that run, set by bit 161, a
lone one after three zeros that meets an aggressor pattern no earlier bit meets.

5 Cost
======

The bench runs its four runs two at a time, one thread each. The table below gives
the CPU time of the four runs of each corner (``cpu_s``) in work-tree runs of
2026-12-21, before the cancellation, with that of the sign-off run of 67a9cbc. Both
were measured while other simulations shared the machine, and the load was heavier in
the work-tree runs. In the CI run of d51fed2, with the cancellation, the four runs took
701, 671 and 697 CPU s at tt, ss and ff. At ss the
earlier settings took 2267 CPU s under that load, against 1532 s in the sign-off run
of 67a9cbc and 816 s with the settings of section 3. The Newton iterations of a
corner fell from 148228 to 63273, and KLU takes 0.8 of the sparse solver's CPU time
an iteration, so a corner is estimated at 0.34 of its earlier CPU time under equal
load.

.. table:: CPU time of one corner

   ======= ===================== ===================== ===============
   corner  CPU s, 67a9cbc        CPU s, these settings wall time, min
   ======= ===================== ===================== ===============
   tt      1585                  846                   7.2
   ss      1532                  816                   7.0
   ff      1570                  958                   8.3
   ======= ===================== ===================== ===============

6 Cancellation
==============

The capacitance between adjacent bond wires carries nearly all of the coupling
(section 4), and the coupled current follows the aggressor's TIA input. Each lane
therefore injects into its neighbours a current of the opposite sign, taken from the
source of its booster's cascode. That node carries the input times the booster's gm
over the cascode's, -1.23 at ss, -1.45 at tt and -1.64 at ff at 100 MHz, and the
MIM's own spread (0.9 at bcs and 1.1 at wcs) brings the products of gain and
capacitance at the three corners within 10% of each other.

The node lags the input by 24 degrees at 1 GHz at ss. The booster's drain overlap
sits on it with a Miller gain of 2.2, so its pole lies near 2.5 GHz. A capacitor that
matches the bond wires at low frequency (9.8 fF) therefore leaves most of the coupling
at 1 to 1.25 GHz, where code 7 boosts, and adds to it above 2 GHz. The capacitor was
chosen for the least closure at ss, as the table below gives (schematic TIA with
10 fF on each drain for its wiring, runs of ``signoff sim`` on a copy of the lane
configuration without the TIA's layout, work tree of 2026-12-22).

.. table:: Closure at ss by cancelling capacitor (schematic)

   =============== ============ ============
   capacitor (fF)  code 4 (%)   code 7 (%)
   =============== ============ ============
   none            27.8         30.9
   13.1            17.5         46.0
   9.8             9.6          30.3
   7.6             6.5          22.8
   6.3             7.0          17.9
   4.9             8.6          11.9
   3.6             12.2         14.8
   =============== ============ ============

The row without a capacitor is the first attempt's run of the schematic (rufrx
design failures, section 12). The circuit as built gives the closures below on the
schematic with no wire estimate on the TIA's own nets, from the same kind of runs.

.. table:: Closure with cancellation, schematic TIA

   ======================== ======= ======= =======
   figure                   tt      ss      ff
   ======================== ======= ======= =======
   code 4 (%)               9.15    9.54    8.34
   code 7 (%)               11.65   13.07   2.61
   aggressor A input (mV)   16.64   30.76   8.67
   ======================== ======= ======= =======

At low frequency the 4.9 fF cancels about half of the coupling: by the gains above
and the MIM's corners, 0.51 of it is left at ss, 0.47 at tt and 0.46 at ff. A 10%
spread of the capacitance between the bond wires against the MIM moves that residual
by about 5 points of the coupling, and the closure at code 4, which the lower
frequencies set, by an estimated 1 point at ss. Above 1 GHz the residual is set by
the node's lag, which a spread of the capacitors does not change.

