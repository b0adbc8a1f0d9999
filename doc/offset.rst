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
``iref``. The four slicers load the LA, and each slicer output carries 8 fF for the
input of its ``demux``, the load that the LA characterisation also uses. The
demultiplexers themselves sit behind the slicers' latches and are left out (section 6).
The clock phases come from the lane bench's sources, 625 MHz with 50 ps 20-80% edges
through 100 Ohm, written as behavioural sources so that their corners set no
breakpoints.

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
demultiplexer would latch it on the falling edge. The transient pauses at the end of each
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

The table below gives every sample at tt from the bench as it stands, run on 21
December 2026 on the netlists that ``signoff sim signoff/rufrx.toml offset --corner tt``
writes (schematic blocks, extracted TIA, capacitance only), one ngspice run a sample.
The mismatch draw follows the order of the devices in the netlist, so a new extraction
of the TIA, or a device added or removed ahead of a block, gives other samples from
the same seeds.

.. table:: Residual at the slicer inputs after the search at tt (schematic, extracted TIA)

   ====== ===== ======== ============
   sample final residual offset at
          code  (mV)     256 (mV)
   ====== ===== ======== ============
   1      229   3.93     78.2
   2      251   3.62     13.4
   3      285   0.29     -76.6
   4      267   0.44     -30.2
   5      251   4.42     20.3
   6      277   3.65     -56.4
   7      249   3.57     18.6
   8      259   4.45     -4.3
   9      293   0.23     -103.3
   10     257   1.70     -4.8
   11     237   3.77     36.9
   12     247   0.81     25.8
   13     271   4.64     -36.8
   14     239   1.20     45.6
   15     247   0.96     14.4
   16     325   1.97     -193.7
   17     283   7.77     -68.1
   18     253   1.59     1.5
   19     277   2.83     -59.5
   20     253   4.45     6.3
   ====== ===== ======== ============

The worst residual is 7.77 mV (sample 17) and the mean 2.81 mV, so the row trim_offset
is met at tt with 4.2 mV to spare. The offset at code 256 has a sigma of 60.1 mV. No
code was accepted, as section 2 expects, every search counted nine codes, and the
smallest ``q - qb`` of any decision read was 1.19 V.

The CI run of 5dfd584, with the demultiplexers in the netlist between the slicers, gave
a worst residual of 6.49, 5.40 and 5.97 mV and a mean of 2.78, 2.15 and 2.39 mV at tt, ss
and ff. Slicers 1 to 3 were drawn after a demultiplexer there, so their samples differ
from those above (section 6).

The step between codes 255 and 256, where the top bit of the DAC takes over from the
eight below it, is wider than the others in some samples. In tt sample 19 of the
earlier run it was 12.4 mV, against 2.7 mV for the mean step, and the search there
ended at code 255, 4.0 mV below zero. This fits the kit's mismatch model, which draws
one width error for each instance whatever its multiplier. The 256 units of the top
cell, 0.5 um wide, then share one error of about 0.8% of their current (4 nm sigma),
about two units.

6 CPU cost
==========

The CPU time of the ngspice run is printed as ``cpu_s``. The transient of 28.8 ns takes
most of it, and three operating points with gmin stepping take a few seconds each. In
the CI run of 5dfd584 a sample cost 155 to 208 s (10837 CPU s for the 60 samples), for
two reasons. The four demultiplexers, held in reset, were 376 of about 800 MOS devices,
and the corners of the four pulse clocks were breakpoints, each of which costs the
transient about ten time points, so a run took about 3900 time points.

The demultiplexers are now left out and each slicer output carries 8 fF in their
place, and the clocks are behavioural sources with the same trapezoid, so they set no
breakpoints. Both changes were checked on the same mismatch draws. A first run kept
the demultiplexers but placed them after the four slicers, which gives slicers 1 to 3
the draws that they have without the demultiplexers. The table below compares it with
the bench as it stands, at tt.

.. table:: The same 20 mismatch draws at tt with and without the demultiplexers and the pulse clocks

   ===================================== =========== ============= ==================
   bench                                 time points CPU s a       final codes
                                         (sample 1)  sample
   ===================================== =========== ============= ==================
   demultiplexers after the slicers,     not read    160 to 204    reference, 20
   pulse clocks                                                    samples
   8 fF in place of the demultiplexers,  3881        81 to 109     equal in 15 of 15
   pulse clocks                                                    run
   8 fF, behavioural clocks (kept)       1617        46 to 54      equal in 20 of 20
   ===================================== =========== ============= ==================

Every sample ended on the same code with the same residual to 0.1 uV, and the final
code of the search fixes its path. In sample 1 the behavioural clocks moved the slicer
input read at each step by up to 0.17 mV, because the kickback ripple is sampled on
other time points, and no decision changed.
A largest step of 40 ps in place of 20 ps saved only another 8% on sample 1 and was not
kept. Five samples ran at a time beside other simulations, so the CPU figures carry
that load.
