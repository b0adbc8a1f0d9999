=====================================
rufrx offset trim
=====================================

1 Bench
=======

The offset bench runs the offset calibration of the logic on the transistor front end
and measures the offset that remains at the slicer inputs. The victim detector carries
a constant photocurrent equal to the PRBS7 mean of the lane bench (12.28 uA, from
2.2 to 22.2 uA at 20 uApp and 10 dB extinction) into its bond wire and ``rxpad``. Both
TIA halves, the CTLE at the default code 5 and the three-stage LA with its trim DAC
follow through the ``afe`` parent, and the ``bias`` block feeds them from 50 uA of
``iref``. The four slicers load the LA, and each slicer drives its own ``demux``, held
in reset, as it does in the lane. The clock phases come from the lane bench's sources,
625 MHz with 50 ps 20-80% edges through 100 Ohm.

The aggressor lanes are left out and their bond wires are grounded at both ends.
With every photocurrent constant they couple nothing into the victim, and their TIAs
and CTLEs would add a third to the run time. The nine trim bits are driven by plain
sources, which the search alters during the run.

The bench is ``bench/offset.tcl``. Under sign-off it reads the mismatch header and the
netlist of each sample. By hand, ``tclsh bench/offset.tcl -corner ss`` runs it on the
cells in ``spice/`` without mismatch, and ``signoff sim signoff/rufrx.toml offset
--corner tt --samples 1`` runs the first mismatch sample.

2 Calibration rule
==================

The search follows ``offset_cal``. It starts at trim 256 with a step of 128, counts the
ones over 127 words, and takes the deviation as the excess of ones over zeros less the
32 that error-free PRBS7 holds. A code is accepted when the deviation is within 8.
Otherwise the trim moves down by the step when the deviation is positive and up when
it is negative, and the step is halved. The search stops when a code is accepted or
the step has reached 0, so at most nine codes are counted.

With a constant input each slicer repeats its decision, and each slicer gives 8 bits
of every word. The count then takes one of five values, as the table below shows.

.. table:: Count over 127 words with a constant input

   ================ ====== =========
   slicers at one   ones   deviation
   ================ ====== =========
   0                0      -4096
   1                1016   -2064
   2                2032   -32
   3                3048   2000
   4                4064   4032
   ================ ====== =========

No code is accepted, so the search always counts nine codes and ends on the code next
to the one where the third slicer turns to one, on either side of it. The four
slicers balance at the middle of their offsets, not at their mean.

3 Search on transistors
=======================

One transient runs the whole search from the operating point at trim 256. A step of
the search takes 3.2 ns. The trim code changes at its start, the front end settles for
1.2 ns, and the next four rising clock edges, one of each slicer, give the decisions.
Each decision is read as the sign of ``q - qb`` 0.75 ns after its edge, just before the
demultiplexer latches it on the falling edge. The transient pauses at the end of each
step, the rule reads the four decisions and alters the trim sources, and the transient
resumes. Nine steps take 28.8 ns.

The method is faithful to the logic for three reasons. Every decision is taken by the
slicer transistors from the LA output, with the kickback of the other slicers that are
clocked beside them, so one decision from each slicer stands for its 1016 bits of the
count. The trim code moves in the running circuit as it does in the lane, and the
front end has settled before the slicers decide. The mismatch sample is drawn once,
when the netlist is read, and is never drawn again, because the trim sources are
altered without a reset.

The settling time was set from tt sample 15. After a step from code 320 to 288 the
slicer input undershoots by about 9 mV and is back within the slicers' kickback ripple
(about 2 mV) after about 1 ns. With 0.4 ns of settling the search took another path
and ended at code 289 with 10.56 mV, while 1.2 ns and 2.0 ns both end at code 287 with
5.01 mV, by the same path. A maximum time step of 5 ps in place of 20 ps gave the same
decisions at every step.

``rufrx/offset.py`` replays the rule on the printed decisions and fails the bench when
a step does not follow it, when the trace ends early or runs on, or when a line of the
trace cannot be read.

4 Residual
==========

The residual is the absolute differential DC level at the slicer inputs at the final
trim code, taken from an operating point after the search. An operating point at code
256 follows, and it must match the starting point to within 10 uV, which shows that the
circuit came back unchanged from the search.

The budget of the plan allows one full DAC step, about 4 mV at the slicer input, and
three sigma of the point where the four untrimmed slicers balance, 6.3 mV with a slicer
offset sigma of 3 mV. The total is 10.3 mV, against the specification's limit of 12 mV
on the row trim_offset.

The bench prints the figures below.

.. table:: Figures of the offset bench

   ===================== ====== =============================================================
   figure                unit   meaning
   ===================== ====== =============================================================
   ``residual_mv``       mV     DC level at the slicer inputs at the final code, the row
                                trim_offset (at most 12 mV)
   ``final_trim``        code   trim code where the search ends
   ``accepted``          0 or 1 1 when the search accepted a code
   ``steps``             count  codes counted
   ``start_offset_mv``   mV     DC level at the slicer inputs at code 256
   ``least_decision_v``  V      smallest ``q - qb`` of any decision read
   ``cpu_s``             s      user and system CPU time of the ngspice run
   ===================== ====== =============================================================

5 Results
=========

The results below come from ``signoff sim signoff/rufrx.toml offset --corner tt -j 2``,
with the 20 fixed mismatch seeds at tt. Every block is simulated from its schematic
except the TIA, which signoff supplies as its extracted layout (capacitance only). The
mismatch draw follows the order of the devices in the netlist, so a new extraction of
the TIA gives other samples from the same seeds.

The table below gives the final trim code and the residual of every sample.

.. table:: Residual at the slicer inputs after the search at tt (schematic, extracted TIA)

   ====== ===== ========
   sample final residual
          code  (mV)
   ====== ===== ========
   1      219   1.78
   2      247   4.13
   3      285   1.39
   4      271   6.89
   5      235   1.74
   6      273   1.72
   7      245   0.57
   8      277   5.49
   9      299   1.97
   10     265   1.13
   11     237   2.84
   12     247   0.63
   13     267   2.91
   14     253   1.40
   15     247   2.92
   16     323   4.02
   17     269   3.66
   18     243   0.52
   19     269   3.50
   20     263   4.89
   ====== ===== ========

The code step is the change of the DC level from code 256 to the final code over the
number of codes between them, taken where the search moved more than 8 codes. It lay
between 1.70 and 3.02 mV, below the 4 mV of the budget. The offset at code 256 had a
sigma of 64.6 mV. The worst residual was 6.89 mV (sample 4) and the mean 2.71 mV, so
the row trim_offset is met at tt with 5.1 mV to spare. No code was accepted, as section 2
expects, and every search counted nine codes.

The ss and ff corners were run only with an earlier version of the bench, whose steps
settled for 0.4 ns, on an earlier extraction of the TIA. The table below sums up that
run, ``signoff sim signoff/rufrx.toml offset --corner tt,ss,ff -j 2``. Its worst tt
sample took another path than 1.2 ns of settling gives (section 3), so its figures are
not those of the bench as it stands.

.. table:: Earlier run with 0.4 ns of settling, 20 samples a corner (schematic, extracted TIA)

   ====== ============== ============ ============= ============= ===========
   corner offset at 256  code step    residual,     residual,     least
          sigma (mV)     (mV)         worst (mV)    mean (mV)     q - qb (V)
   ====== ============== ============ ============= ============= ===========
   tt     92.3           2.44 to 3.17 10.56         3.25          1.20
   ss     66.3           2.23 to 3.00 7.29          2.52          0.37
   ff     123            2.51 to 3.30 6.33          1.94          1.26
   ====== ============== ============ ============= ============= ===========

In that run the slowest decision at ss still held 0.37 V between ``q`` and ``qb`` when
it was read, so it had not fully settled 0.75 ns after its clock edge, but its sign was
clear.

The step between codes 255 and 256, where the top bit of the DAC takes over from the
eight below it, is wider than the others in some samples. In tt sample 19 of the
earlier run it was 12.4 mV, against 2.7 mV for the mean step, and the search there
ended at code 255, 4.0 mV below zero. This fits the kit's mismatch model, which draws
one width error for each instance whatever its multiplier. The 256 units of the top
cell, 0.5 um wide, then share one error of about 0.8% of their current (4 nm sigma),
about two units.

6 CPU cost
==========

The CPU time of the ngspice run is printed as ``cpu_s``. At tt it was 130 to 202 s a
sample, 166 s on average, with two samples running at once on a shared host, so the
60 samples of the row cost about 2.8 CPU hours, against about a CPU minute a sample in
the plan. The transient of 28.8 ns takes most of it, and three operating points with
gmin stepping take about 5 s each. The extracted TIA (about 260 devices and 680
capacitors, against 51 devices in the schematic) and the four demultiplexers (376
devices) make up most of the circuit. The earlier version with 0.4 ns of settling took
107 to 159 s a sample, and 72 s on the nominal circuit with the schematic TIA at tt
(``tclsh bench/offset.tcl -corner tt``).
