=====================================
rufrx receive lane datasheet
=====================================

1 Description
=============

rufrx is one receive lane of a four-lane 850 nm optical engine. It takes the
photocurrent of a spatially modulated light detector to 32-bit words at 78.125 MHz for
a 2.5 Gb/s NRZ stream (UI 400 ps), in IHP SG13G2 1.2 V CMOS. The analog path is
pseudo-differential from the TIA onwards. A regulated-cascode TIA with a matched dummy
input feeds a source-degenerated CTLE, a three-stage limiting amplifier with an offset
trim DAC, four quarter-rate StrongARM slicers and four 1:2 demultiplexers. The logic
gathers the 8-bit words at 312.5 MHz into 32-bit words and trains the lane on the word
clock.

The detector's diffusion tail is not a single pole, so no fixed boost suits every part
and corner. The logic chooses the CTLE code on chip by measuring the vertical eye
margin at each of the eight codes with the trim DAC and the PRBS7 checker, using only
data-path hardware. The dummy input carries the same pad, ESD and junction capacitance
as the signal input, so both halves sit at the same operating point at every corner.

The lane is built from the leaf blocks below. Each is one SPICE subcircuit on the
kit's devices, and the parents ``la``, ``afe`` and ``lane`` only connect them. The TIA
is drawn and every lane bench simulates its extraction. The measured supply current of
each block is given in section 4.

.. table:: Blocks

   ============ ========= ===============================================================
   block        instances function
   ============ ========= ===============================================================
   ``rxpad``    2         ESD diodes to both rails and pad metal, 200 fF in all
   ``tia``      1         two RGC halves (signal and dummy), slow sink loop for the mean
                          photocurrent up to 250 uA, AC-coupled followers, drawn
   ``ctle``     1         NMOS pair, degeneration resistor and a MIM bank switched by
                          ``boost[2:0]``
   ``la_stage`` 3         resistively loaded pair with a common-mode loop, the last stage
                          three units wide because four slicers load it
   ``trimdac``  1         9-bit offset-binary current-steering DAC into the first stage's
                          load, about 4 mV a code at the slicer input
   ``slicer``   4         StrongARM, NAND SR latch and clock buffer, untrimmed
   ``demux``    4         1:2 demultiplexer, both outputs change together every 3.2 ns
   ``rstsync``  1         releases ``rst_n`` in clock order, ``clk0`` to ``clk3``
   ``clkdiv``   1         ``clk3`` divided by two, the 312.5 MHz ``clk_div``
   ``bias``     1         mirrors ``iref`` to 50 uA into each analog block
   ============ ========= ===============================================================

1.1 Lane ports
--------------

The ports of the transistor lane (subcircuit ``lane``) are listed below.

.. table:: Ports of the lane

   ================ ====== ===========================================================
   port             dir    function
   ================ ====== ===========================================================
   ``pd_in``        in     photocurrent from the detector anode through its bond wire
   ``pd_dummy``     in     dummy input pad, not bonded in the testbenches, behind
                           which the TIA holds a 150 fF replica of the junction
   ``cancel_a``     out    4.9 fF from the booster's cascode source, -1.2 to -1.6
                           times this lane's input, to one neighbouring lane's
                           input through a screened run
   ``cancel_b``     out    the same to the other neighbour; an edge lane ties the
                           unused port to its own ``pd_dummy``
   ``clk0..clk3``   in     625 MHz clocks at 0, 90, 180 and 270 degrees, slicer and
                           demux ``k`` on ``clkk``
   ``rst_n``        in     reset, active low, asynchronous at the port
   ``boost[2:0]``   in     CTLE code, 0 the least boost
   ``trim[8:0]``    in     trim code, offset binary, 256 adds nothing
   ``iref``         in     50 uA reference into the pin, which sits at 0.513 to
                           0.755 V over supply and temperature, the top at slow
                           devices and −20 °C, leaving the reference 0.385 V at
                           1.14 V (operating-point bench, extracted TIA, 5245623)
   ``data[7:0]``    out    decisions, ``data[0]`` the earliest, changing together
                           every 3.2 ns
   ``clk_div``      out    312.5 MHz, rising 1.44 to 1.63 ns after ``clk0``
   ``vdd``, ``vss`` supply 1.14 to 1.26 V and ground
   ================ ====== ===========================================================

1.2 Logic ports
---------------

The ports of the logic's top module ``core`` are listed below. The register bus is
synchronous to ``clk_word`` and must not be used before the fourth rising edge of
``clk_word`` after reset is released.

.. table:: Ports of core

   =============== ===== ============ ===============================================
   port            dir   clock        function
   =============== ===== ============ ===============================================
   ``clk_div``     in                 312.5 MHz from the lane
   ``rst_n``       in    async        reset, active low
   ``data[7:0]``   in    ``clk_div``  decisions from the lane, ``data[0]`` earliest
   ``addr[5:0]``   in    ``clk_word`` register address
   ``wdata[15:0]`` in    ``clk_word`` write data
   ``we``          in    ``clk_word`` write enable
   ``rdata[15:0]`` out   ``clk_word`` read data, one word after the address
   ``boost[2:0]``  out   ``clk_word`` CTLE code to the lane
   ``trim[8:0]``   out   ``clk_word`` trim code to the lane
   ``clk_word``    out                78.125 MHz word clock
   ``word[31:0]``  out   ``clk_word`` received word, bit 0 earliest
   ``ready``       out   ``clk_word`` training has finished and the lane runs
   =============== ===== ============ ===============================================

1.3 Registers
-------------

The register map is given below. Time-outs are 24 bits over a low and a high register
and count words. Writes to read-only registers are ignored and unused addresses read 0.
Training starts when enable is set, which it is after reset, and again at every write
of start.

.. table:: Registers

   ========= ====================== ========= ==========================================
   address   name                   reset     meaning
   ========= ====================== ========= ==========================================
   0x00      control                0x0001    bit 0 enable, bit 1 start (reads 0), bit 2
                                              PRBS7 generator on ``word``
   0x01      status (read-only)     0x0000    bits 2:0 state, bit 3 checker locked,
                                              bit 4 ready
   0x02      default CTLE code      5         bits 2:0, loaded by every fallback
   0x03      default trim code      256       bits 8:0
   0x04      margin                 4         trim codes by which a higher CTLE code's
                                              span must be wider to be kept
   0x05      settle                 4         words after a code change
   0x08-0x09 power-up wait          64        words
   0x0a-0x0b calibration time-out   4096      words
   0x0c-0x0d lock time-out          1024      words
   0x0e-0x0f search time-out        0x100000  words
   0x10      flags (read-only)      0         bit 0 calibration failed, bit 1 lock
                                              failed, bit 2 search failed or timed out,
                                              bit 3 data error
   0x11      CTLE code (read-only)  5         code on ``boost``
   0x12      trim code (read-only)  256       code on ``trim``
   0x13      calibrated trim        256       last code that calibration accepted
             (read-only)
   0x14      error count            0         words with an error while running,
             (read-only)                      saturating at 65535
   0x18-0x1f spans (read-only)      0         error-free trim codes of CTLE codes 0 to 7
                                              in the last search
   ========= ====================== ========= ==========================================

2 Operating conditions
======================

2.1 Corners
-----------

Every row holds at the three corners below, which are those of the locked limits and
of the benches' own corner table. Mismatch runs use the kit's mismatch models with 20
fixed seeds at each corner.

.. table:: Corners

   ====== ======= ====== =========== ============== ======
   corner devices supply temperature res, cap, hbt  diodes
   ====== ======= ====== =========== ============== ======
   tt     tt      1.20 V 27 C        typ            tt
   ss     ss      1.14 V 85 C        wcs            ss
   ff     ff      1.26 V -20 C       bcs            ff
   ====== ======= ====== =========== ============== ======

2.2 Input and environment
-------------------------

The lane benches surround the lane with the bench parts below. They model what lies
outside the IP, so the detector alone may hold behavioural sources.

.. table:: Bench environment

   ============== ====================================================================
   part           model
   ============== ====================================================================
   photocurrent   PRBS7 at 2.5 Gb/s, 20 uApp with a 10 dB extinction ratio (2.2 to
                  22.2 uA), 50 ps 20-80% edges from a seeded PWL, out of the anode
   detector       150 fF junction, about half the current as drift with a 5 GHz pole,
                  the rest as diffusion through an RC ladder, 5.0 dB down at 1.25 GHz
   bond wires     three parallel gold wires (aggressor A, victim, aggressor B), 1.0 mm
                  long, 25 um diameter, 100 um pitch, 0.87 nH self and 0.42 nH mutual
                  inductance and 13.5 fF between neighbours
   aggressors     two lanes at ten times the victim's current (22 to 222 uA), PRBS9
                  and PRBS15 with other seeds, offset 0.37 and 0.71 UI, each with its
                  own detector, rxpad, TIA and CTLE on its own supply
   clocks         four 625 MHz phases with 50 ps 20-80% edges, each through 100 Ohm,
                  placed on the model's eye centre at the trained codes
   reference      ``iref``, 50 uA into the bias block
   reset          ``rst_n`` released 5.13 ns into the run, through 100 Ohm
   loads          each ``data`` output drives a kit flip-flop (``sg13g2_dfrbpq_1``)
                  and 10 fF, ``clk_div`` the eight flip-flops and 20 fF
   ============== ====================================================================

3 Specification
===============

The tables of this section and of sections 5 and 7 are generated by ``make
datasheet`` from one sign-off run's ``spec/values.csv``, command logs and
operating-point tables, and each names that run in its title, so a later sign-off run
refreshes them. The run ran every bench of both configurations at every corner, the
flow and the overload bench included. Its lane and crosstalk benches compare one whole
PRBS7 period, with KLU and a largest step of 10 ps, their clocks and photocurrents are
behavioural sources that set no breakpoints, and its characterisation runs the front
end on KLU on a logarithmic grid. The figures that these settings moved are named in
rufrx sign-off time, section 3.

Each figure is marked with the netlist that made it, by the rule below.

* **extracted layout.** The bench's cell list in the lane's configuration includes the
  TIA, so it simulates Magic's extraction of the drawn TIA (without the capacitors
  under 0.05 fF) with every other block from its schematic. The TIA's own
  configuration simulates the whole extraction. Signoff's own table calls the lane's
  rows schematic, because only the TIA is drawn.
* **model.** The row is a figure of the bit-by-bit model, whose pulse responses and
  limiter come from the same netlists at the corner.
* **model and extracted layout.** The row compares the model with the transistor lane.
* **schematic.** The bench holds no TIA (``ctle_ac``, ``startup``, and the bench
  detector's own ``detector`` bench).
* **logic simulation** and **routed logic.** The row comes from the logic's Icarus
  bench or from the routed logic of the stock OpenROAD flow.

In the table, n/a marks a corner where the row is not specified, ``not run`` a
corner where the run gave no figure, and a figure in bold misses the limit. Where a
row has mismatch samples, the corner's worst sample is given with the sample count.
A PRBS row proves no low error rate, because the lane runs 188 bits of which 136 to
144 are compared, and ngspice's devices add no noise in transient.

.. include:: datasheet_rows.rst
   :start-after: .. rows-start
   :end-before: .. rows-end

Each row measures what the definitions below say.

.. include:: datasheet_rows.rst
   :start-after: .. about-start
   :end-before: .. about-end

3.1 Rows not met
----------------

Every binding row and every project row is met in the CI run of 2fe4744 (``.ci/run`` on
a clean clone, extracted TIA), which carries the CTLE's second cut (section 9), LA stage
2 at two units (rufrx bit-by-bit model, section 10.2) and the TIA's follower level at
0.42 of the supply. At ss the noise is 426.4 nArms against 450 (402.1 and 357.0 at tt
and ff), the TIA's bandwidth 1.021 GHz against 1.0 and the least headroom 61.7 mV
against 50, at the CTLE's reference amplifier input (``xmotaref``). Training keeps CTLE
code 5 at tt and ss and code 6 at ff. The eye at ss is 277.2 mVppd high and 0.799 UI
wide, and the model's long-run eye there 248.2 mVppd and 0.756 UI.

The two width rows are met at every corner. The model's eye is 0.014, 0.026 and
0.008 UI wider than the transistors' at tt, ss and ff against 0.03, and the long-run
width less that difference is 0.849, 0.730 and 0.862 UI against 0.6. The slow side
reaches two of the architecture's three margin aims: 426.4 nArms against the aim of 428
and 61.7 mV of headroom against 60. The TIA's bandwidth at ss, 1.021 GHz, misses the
aim of 1.05 GHz, because every change tried bought bandwidth with noise or eye width
(TIA margin, attempts 1 to 7).

The stretch row ``margin_1e12`` is met: at ss the model estimates 48.6 mV with the
noise that it assumes from the noise bench and 1 ps rms of clock jitter. It is an
estimate, not a measured rate.

The stretch row ``overload`` is printed and gates nothing. The lane at 1.6 mApp makes
41 bit errors of 141 at ss, because the swing of 0.8 mA either way of the mean turns
the TIA's common-gate device off on ones and drives the input to the pad's ESD diode
(rufrx overload at 1.6 mApp). Designs of an input clamp and a wider sink loop met the
row on the schematic of an unlanded branch and are not in the lane (section 6 of that
document).

Four of the five planted faults are caught. The LA stage's load resistors drawn with
width and length swapped take the model's long-run eye under the row's 150 mVppd at
every corner. The CTLE's degeneration resistor drawn a decade long is no longer caught,
because the second cut's resistor tails give most of its degeneration (247.26 mVppd at
ss on the model bench, section 9.4), and it stands in the pending list. The five rows
of the logic's stock OpenROAD flow are met, with the worst hold slack 0.069 ns at the
fast corner (rufrx logic, section 7). The pending list also holds the booster's load
and the slicer's offset sigma at the crossed corners, and the crossed lane at ss_cold,
which are run outside sign-off (rufrx crossed corners; section 9.5).

3.2 Release verdict
-------------------

Only a last line of SIGNOFF PASS is signed off. In the CI run of 2fe4744 the TIA's
configuration ended SIGNOFF PASS, and the lane's SIGNOFF OPEN, with every specification
and project row met at tt, ss and ff and one planted fault, the CTLE's degeneration
decade, not caught and listed as pending. The CI run took 1666 s and 2.30 CPU hours,
and its 425 tests passed. The tables of this section and of sections 5 and 7 are
generated from that run.

4 Energy
========

The lane bench gives 4.720 pJ/bit at tt over its 188 bits in the CI run of 2fe4744,
counting every lane supply and the energy into the clock pins, and not the logic. The
split below was measured by ``make energy ENERGY_TRIM=256 ENERGY_PHASE_NS=0.6349`` on
commit 698a64f, whose circuits are those of 2fe4744, in one 40-bit transient at tt,
extracted TIA and schematic blocks, on the lane bench's own deck at the codes and clock
phase trained at tt in that CI run (CTLE code 5, trim code 256, clock phase 0.6349 ns).
The lane's parents are copied at run time so that each leaf instance takes ``vdd``
through its own zero-volt source, and energy is integrated over the whole run and
divided by the bits, as the lane bench does.

.. table:: Energy by block at tt, 40-bit run of make energy (extracted TIA)

   ============== ============ =============== =====
   block          current (mA) energy (pJ/bit) share
   ============== ============ =============== =====
   ``bias``       0.392        0.188           4.0%
   ``rxpad`` (2)  0.000        0.000           0.0%
   ``tia``        1.619        0.777           16.6%
   ``ctle``       2.422        1.162           24.8%
   ``la_stage`` 1 0.725        0.348           7.4%
   ``la_stage`` 2 1.374        0.659           14.1%
   ``la_stage`` 3 2.040        0.979           20.9%
   ``trimdac``    0.000        0.000           0.0%
   ``slicer`` (4) 0.864        0.415           8.8%
   ``demux`` (4)  0.193        0.092           2.0%
   ``rstsync``    0.050        0.024           0.5%
   ``clkdiv``     0.025        0.012           0.3%
   clock pins (4) 0.015        0.007           0.2%
   ``iref``       0.050        0.024           0.5%
   total          9.769        4.689           100%
   ============== ============ =============== =====

The total is 0.7% under the lane bench's 4.720 pJ/bit. In an earlier split the
difference was the share of the run before the reset release (5.13 ns), in which the
demultiplexers and the divider do not toggle, and that cause was not checked again on
this run. The trim DAC's current flows through the first stage's load, so it is
counted under ``la_stage`` 1, and the DAC's own ``vdd`` feeds only its code inverters.
The pads carry only diode leakage. Clock pin energy is what the four clock sources
deliver into the lane's pins, without their 100 Ohm resistors. The transient took
245 CPU s.

Against the split of the CI run of c2a1f64 (4.871 pJ/bit in the same kind of run), the
CTLE's second cut draws 2.422 mA against 3.462 (1.162 pJ/bit, within the architecture's
1.2 pJ/bit for the second cut), and LA stage 2 at two units 1.374 mA against 0.715. The
lane uses 30% of the specification's 16 pJ/bit, and stays within the project's 5 pJ/bit
at tt.

5 Operating point and training
==============================

The operating-point bench solves the lane at each corner with the photocurrent at its
PRBS mean. For each interface it gives the common-mode level of both nets and the
headroom, the least saturation margin (``vds - vdsat``) of the amplifying devices of
the two blocks that meet there, with the device that sets it. The TIA is extracted,
and its devices are placed on the schematic's names by their nets and sizes.

.. include:: datasheet_rows.rst
   :start-after: .. oppoint-start
   :end-before: .. oppoint-end

The logic chose the codes below at each corner, running in Icarus on the model's flip
table, and the transistor lane then ran at them with its clocks on the model's eye
centre. The spans are the error-free trim codes of each CTLE code in the model's own
run of the same search. A higher code is kept only when its span is wider by more than
the margin register (4), so at ss code 5 is kept against code 6.

.. include:: datasheet_rows.rst
   :start-after: .. training-start
   :end-before: .. training-end

6 Plots
=======

The plots below are drawn by ``make plots`` and ``make layout-plot``. Each carries the
run that made it, and ``make datasheet`` writes that run in its caption. The eyes at
the slicer inputs are the lane bench's waveforms at the trained codes, overlaid over
two UI from bit 36 onwards. The margin scan is the model's, run on the
characterisation of the tt lane bench. The training plot gives the spans of error-free
trim codes that the boost search measures on the tt lane bench's flip table, with the
kept code in orange.

The detector plot has two panes. The left one is the bench detector alone, from an AC
run of ``bench/detector_ac.sp`` at tt, with its drift and diffusion halves. The right
one is the TIA's output from ``bench/detector_wire_ac.sp`` at tt, normalised to its
value at 100 MHz: driven by the detector through the three bond wires with their
mutual inductance and coupling capacitance and both aggressors' inputs, and driven by a
current source at the pad. The TIA in that deck is the schematic one. In the run named
in the plot's caption, the detector alone is 5.0 dB down at 1.25 GHz, and the TIA's
output 6.6 dB down from the detector and bond wire and 1.7 dB from the source at the
pad.

.. plots-start

.. generated by make datasheet (python3 -m rufrx.readme) from the runs stamped in the plots; do not edit

.. figure:: eye_tt.png

   Eye at the slicer inputs at tt, lane bench (extracted TIA), drawn by ``make plots``
   from the CI run of 2fe4744 (``.ci/run`` on a clean clone).

.. figure:: eye_ss.png

   Eye at the slicer inputs at ss, lane bench (extracted TIA), drawn by ``make plots``
   from the CI run of 2fe4744 (``.ci/run`` on a clean clone).

.. figure:: eye_ff.png

   Eye at the slicer inputs at ff, lane bench (extracted TIA), drawn by ``make plots``
   from the CI run of 2fe4744 (``.ci/run`` on a clean clone).

.. figure:: margin_tt.png

   Margin scan at tt on the characterisation of the tt lane bench (model), drawn by
   ``make plots`` from the CI run of 2fe4744 (``.ci/run`` on a clean clone).

.. figure:: training_tt.png

   Boost search on the flip table of the tt lane bench, kept code in orange (model and
   training rule), drawn by ``make plots`` from the CI run of 2fe4744 (``.ci/run`` on a
   clean clone).

.. figure:: detector_response.png

   Bench detector, drift and diffusion halves, and the TIA's output from the detector
   through the bond wire and from a source at the pad, at tt (schematic), drawn by
   ``make plots`` on the tree of 2fe4744.

.. figure:: tia_layout.png

   The drawn TIA with its dummy half (GDS of make layout), drawn by ``make layout-plot``
   on the tree of 2fe4744.

.. plots-end

7 Simulation time
=================

The CPU time of every bench in the sign-off run named in the table's title is given
below, from the figures that each bench prints. A command bench prints the CPU time of
its process and of every child that it waited for, so the lane bench's time holds its
characterisation, the model and its long run, the logic run, the clock placement, the
transistor transient and the comparison, and the overload bench's the same at 1.6 mApp.
The offset bench's time is the sum of its 20 samples at the corner. A deck bench prints
ngspice's own timers through its post script, which follow elapsed time and so
overstate its CPU on a busy machine. The flow runs once on one thread.

.. include:: datasheet_rows.rst
   :start-after: .. cpu-start
   :end-before: .. cpu-end

The CI run of 90961be ran eight benches at a time on the 8 cores of this machine. Its
specification check took 2015 s and its planted faults 226 s, and the whole of
``.ci/run`` 2268 s (37.8 minutes), against the 40 minutes budgeted and the 30 aimed at.
Every bench and fault added up to 11738 CPU s (3.26 hours) against 5. The lane
transient cost 3.2 to 3.5 CPU s a bit with every core busy, and an offset sample 41 to
63 s. The lane benches (about 20 minutes) and the overload bench and the flow, which
start about 21 minutes in, set the wall time (rufrx sign-off time, section 5). The CI
run of a1defe8 took 1336 s and 7160 CPU s (rufrx sign-off time, section 7).

8 Blocks at every corner and crossing
=====================================

The block benches below run at the three locked corners and at the four crossings of
rufrx crossed corners, section 1. The bias block's outputs are given in rufrx block
interfaces, section 2. Every figure here is from the schematic, the locked corners from
``tclsh bench/sim.tcl bench/BENCH.sp CORNER`` on the work tree of 285a2a8 (the circuits
of 3e8e25d) and the crossings from ``make crossed`` on 3e8e25d. The CTLE table is that
of its second cut (section 9), from ``tclsh bench/sim.tcl bench/ctle_ac.sp CORNER DIR``
at every corner and crossing on commit be3932b.

The CTLE bench drives each code through its own pad, junction, TIA and bias block, and
loads it with an LA stage. The boost is the gain from the photocurrent to the CTLE
output at 1.25 GHz over its value at 1.25 MHz, divided by the same ratio at the TIA's
own outputs with the CTLE at code 0, so that the TIA's roll-off is not counted as the
CTLE's. The input admittance is differential, (i\ :sub:`p` - i\ :sub:`n`) /
2 (v\ :sub:`p` - v\ :sub:`n`), at 1.25 GHz. The table below gives the boost at every
code. The architecture's budget is at most 0.5 dB at code 0 and at least 11 dB at
code 7.

.. table:: CTLE behind the TIA follower, second cut (schematic)

   =========================== ===== ===== ===== ======= ========== ====== ======
   figure                      tt    ss    ff    ss_cold ff_hot_low ss_bcs ff_wcs
   =========================== ===== ===== ===== ======= ========== ====== ======
   code 0 boost (dB)           -0.02 -0.04 0.01  0.02    -0.02      0.05   -0.05
   code 1                      0.87  1.18  0.63  1.22    0.62       0.73   1.08
   code 2                      2.12  2.70  1.59  2.77    1.56       1.69   2.65
   code 3                      3.55  4.27  2.78  4.40    2.71       2.83   4.35
   code 4                      4.92  5.66  4.02  5.88    3.88       3.98   5.90
   code 5                      6.67  7.31  5.74  7.67    5.46       5.52   7.82
   code 6                      9.25  9.51  8.58  10.15   7.95       7.94   10.51
   code 7                      12.72 12.04 13.33 13.14   11.70      11.57  13.81
   code 7 at its own pins (dB) 13.5  13.0  13.9  14.1    12.5       12.4   14.6
   code 7 peak (dB)            13.3  12.8  13.6  13.8    12.2       12.1   14.4
   code 7 peak at (GHz)        0.79  0.66  0.94  0.74    0.79       0.79   0.79
   code 0 input G (mS)         0.008 0.009 0.007 0.002   0.016      0.010  0.006
   code 0 input C (fF)         59    58    60    57      62         59     59
   code 7 input G (mS)         -0.03 0.01  -0.09 -0.02   -0.03      -0.03  -0.03
   code 7 input C (fF)         128   122   134   129     127        121    137
   output common mode (V)      0.941 0.893 0.989 0.896   0.891      0.894  0.988
   supply (mA)                 2.42  2.03  2.92  2.03    2.55       2.42   2.45
   =========================== ===== ===== ===== ======= ========== ====== ======

The real follower costs code 7 0.8 to 1.0 dB against its own pins. Code 7 lies near
its bound of 1 + gm Rdeg / 2, and branch 7 carries 3.7 pF across the sources so that
its zero is low enough for 11.57 dB at ss_bcs. Code 0 stays within 0.06 dB of flat at
every corner, because the resistor tails' small junctions replace the first cut's wide
tail devices on the sources. The CTLE draws 2.42 mA at tt, and its bleed, loads and
pair current follow vdd / R.

The LA stage bench sweeps each stage from 10 MHz to 10 GHz with the lane's loads, stage
3 under the four slicers, and its input admittance as stage 2 sees it. The whole LA's
gain, bandwidth and trim range come from the LA bench with the slicers in reset. The
table below gives both.

.. table:: LA stages (schematic)

   ================================ ====== ====== ====== ======= ========== ====== ======
   figure                           tt     ss     ff     ss_cold ff_hot_low ss_bcs ff_wcs
   ================================ ====== ====== ====== ======= ========== ====== ======
   stage 1, 2, 3 gain (dB)          5.6,   5.2,   6.2,   6.3,    4.6,       4.7,   6.6,
                                    7.5,   6.9,   8.0,   8.2,    6.4,       6.5,   8.4,
                                    7.6    7.1    8.2    8.3     6.6        6.7    8.5
   stage 3 bandwidth (GHz)          1.79   1.66   1.92   1.61    1.97       2.02   1.58
   stage 2 peaking (dB)             0.46   0.65   0.25   0.96    0.10       0.18   0.85
   stage 3 input G at 1 GHz (mS)    -0.18  -0.21  -0.15  -0.24   -0.12      -0.13  -0.24
   stage 3 input C at 1 GHz (fF)    56     53     62     49      66         59     55
   stage 3 input G at 2.5 GHz (mS)  -0.50  -0.54  -0.44  -0.61   -0.37      -0.40  -0.60
   stage 3 least input G (mS)       -0.71  -0.74  -0.65  -0.83   -0.56      -0.62  -0.80
   LA gain (dB)                     20.7   19.2   22.3   22.8    17.5       17.9   23.5
   LA bandwidth (GHz)               1.85   1.79   1.87   1.87    1.79       1.90   1.81
   trim range (mV)                  77.4   74.3   80.7   66.9    81.7       78.8   76.3
   ================================ ====== ====== ====== ======= ========== ====== ======

Stage 2 now has two units (rufrx bit-by-bit model, section 10.2), which the table above
predates. The LA bench on the tree of 3a602ac with that change (``tclsh bench/sim.tcl
bench/la_tb.sp CORNER``, schematic) gives an LA gain of 20.9, 19.3 and 22.5 dB, a
bandwidth of 1.82, 1.78 and 1.82 GHz, the same trim range as above and an LA
supply of 4.13, 3.54 and 4.84 mA at tt, ss and ff. The crossings were not rerun.

Stage 3's input has its most negative real part at 9 to 10 GHz, the top of the sweep,
where stage 2's load of 1.15 to 1.35 mS still exceeds it. At a neutralisation of 1.9
stage 2 peaked 1.2 dB at ss and 1.73 dB at ss_cold, and the LA's bandwidth at ss was
1.914 GHz (LA bench on 248a2d5). At 1.6 the peaking is at most 0.96 dB at every corner
for 6% of bandwidth at ss, and the lane at ss gave the same eye width at both
neutralisations (0.656 UI over 136 bits, 350 and 362 mVppd, lane benches on the work
tree of a93467f with the extracted TIA of 248a2d5).

9 CTLE noise by device group
============================

The CTLE's noise is split by device group from the noise bench's own terms, on the same
deck, band and code (1 MHz to 1.75 GHz at CTLE code 4, rufrx input-referred noise,
section 1). The integrated output noise of every device, as ngspice reports it, is summed
in power within its group and divided by the transimpedance at 100 MHz, so the groups
add in power to the input-referred total. Groups are listed by device name in
``bench/noise_split.tcl``, and a device with a noise term in no group, or in two, fails
the run. Currents are taken from an operating point of the same deck at tt, each branch
where it leaves the CTLE to vss, and energy is that current times 1.2 V over 2.5 Gb/s.

The architecture's budget for the second cut (section 11) is a share of at most
130 nArms at ss and at most 1.2 pJ/bit at tt, or, where no change reaches both, at most
150 nArms at no more than the first cut's energy. The second cut gives 144.3 nArms and
1.163 pJ/bit, so it meets the energy budget and the fallback but not the 130 nArms.

9.1 First cut
-------------

The figures below come from ``make noise-split`` on commit 6c464bb, with the
extracted TIA and schematic blocks. The groups add to 442.97, 417.63 and 375.85 nArms
at ss, tt and ff, within 0.02% of the bench's trapezoid figures of the same run
(443.01, 417.68 and 375.92 nArms), which are those of the CI run of c2a1f64.

The pair, cascodes, loads, degeneration resistor and bank draw no current of their own,
because they carry the current of the tails and the trim devices. Of that current, 2.255
mA enters through the bleed sources and 1.068 mA through the loads. The mirror diode's
50 uA comes from the bias block. The branches add to 3.463 mA, the CTLE's current of
section 4. The table below gives each group's noise, its share of the CTLE's noise power
at ss, and its current.

.. table:: Noise by device group at CTLE code 4, make noise-split (extracted TIA)

   ================ ================================ ======= ======= ======= ========= ======= ========
   group            devices                          ss      tt      ff      share     current energy
                                                     (nArms) (nArms) (nArms) at ss (%) at tt   at tt
                                                                                       (mA)    (pJ/bit)
   ================ ================================ ======= ======= ======= ========= ======= ========
   tails            xmtailp, xmtailn                 112.9   114.6   117.3   33.5      2.543   1.221
   bleed            xmbleedp, xmbleedn,              106.7   103.6   102.4   29.9      0.058   0.028
                    xmbleeddiode, xmbleedsink
   loads            xrloadp, xrloadn                 65.6    59.0    54.6    11.3
   trim             xmcmp, xmcmn                     60.6    62.7    64.8    9.7       0.780   0.375
   degeneration     xrdeg                            51.8    48.4    45.9    7.1
   pair             xmpairp, xmpairn                 43.0    36.0    30.5    4.9
   cascodes         xmcasp, xmcasn                   27.4    21.9    18.0    2.0
   boost bank       xc1p to xc7n, xs1 to xs7,        24.5    18.9    15.3    1.6
                    xrbias1a to xrbias7b
   common-mode loop xrsensep, xrsensen, xrreftop,    7.9     7.5     7.6     0.2       0.081   0.039
                    xrrefbot, the five xmota,
                    xmcmsource, xmcmdiode, xccomp
   mirror diode     xmbias                           3.1     3.3     3.4     0.0
   decoder          xsinv, xst, xsb01, xsn01 (44)    0.6     0.4     0.3     0.0       0.000   0.000
   CTLE             all of the above                 195.1   189.3   187.3   100       3.463   1.662
   TIA              xafe.xtia                        397.0   371.6   325.2
   pads             xafe.xpad, xafe.xpaddummy        21.2    21.1    18.5
   aggressor lanes  xaggressor_a, xaggressor_b       8.5     8.8     7.6
   bias             xbias                            5.2     5.2     5.2
   LA               xafe.xla                         2.2     1.4     0.8
   bond wires       xwires                           1.3     1.4     1.4
   slicers          xslicer0 to xslicer3, rclock     0.0     0.0     0.0
   total                                             443.0   417.6   375.9
   ================ ================================ ======= ======= ======= ========= ======= ========

The tails and the bleed sources give 63% of the CTLE's noise power at ss, and 73% with
the trim devices, which are current sources on the same source nodes as the tails.
Each tail and trim device sits on one side, with the degeneration resistor between the
sides, so its noise current reaches the output differentially. One tail under split
degeneration (half of xrdeg to a shared tail node on each side) would make the tails'
and trim devices' noise common to both sides for the same current, at the cost of the
headroom that the degeneration's DC drop takes. The bleed sources already run at a
gm/Id of 4, and their noise power at a given current goes with gm/Id, so a lower gm/Id
in the headroom that the bias step frees would lower it further. These changes were
simulated for the second cut (section 9.2).

9.2 Second cut
--------------

The second cut lowers the noise per unit of current in three ways. Most of the pair
current now comes through resistor tails (``xrtailp``, ``xrtailn``, 440 Ohm at ss),
which for the differential signal are 2 Rt across the sources in parallel with Rdeg, so
their noise is that of the degeneration they give and no more. The MOSFET tails keep
4 units of the bias pin's 50 uA a side, and the trim devices take up the resistor
tails' spread over the corners, from 12% of the pair current at ss to 20% at
ss_cold. gm Rdeg is as low as code 7 allows (about 650 Ohm across the sources), since
every current source's noise is referred to the input through (1 + gm Rdeg / 2) / gm,
and at unity gain the smaller Rdeg means smaller loads, which carry half of the pair
current, so the bleed carries less. The pair is 140 um wide against 160 um, which gives
the TIA back the bandwidth that the resistor tails take (rufrx design failures,
section 29), and branch 7 of the bank holds 3.7 pF so that code 7 keeps 11 dB at
ss_bcs with the lower gm Rdeg. Attempts at the 130 nArms are recorded in rufrx
attempts, CTLE noise share, second cut, attempts 1 to 6.

The figures below come from ``tclsh bench/noise_split.tcl -corner CORNER -dir DIR -tia
build/layout/tia_lane.spice`` on commit be3932b, with the extracted TIA and schematic
blocks. The groups add to 426.15, 401.92 and 357.07 nArms at ss, tt and ff, within
0.02% of the bench's trapezoid figures (426.19, 401.96 and 357.13 nArms). The branches
add to 2.424 mA at tt, of which 1.129 mA enters through the bleed sources and
1.166 mA through the loads. The table below gives each group's noise, its share of
the CTLE's noise power at ss, and its current.

.. table:: Noise by device group at CTLE code 4, second cut (extracted TIA)

   ================ ============================= ======= ======= ======= ========= ======= ========
   group            devices                       ss      tt      ff      share     current energy
                                                  (nArms) (nArms) (nArms) at ss (%) at tt   at tt
                                                                                    (mA)    (pJ/bit)
   ================ ============================= ======= ======= ======= ========= ======= ========
   tails            xmtailp, xmtailn,             69.2    68.1    68.0    23.0      1.955   0.938
                    xrtailp, xrtailn
   bleed            xmbleedp, xmbleedn,           76.8    75.1    74.7    28.3      0.058   0.028
                    xmbleeddiode, xmbleedsink
   loads            xrloadp, xrloadn              68.3    61.9    57.6    22.4
   pair             xmpairp, xmpairn              47.3    40.1    34.4    10.8
   trim             xmcmp, xmcmn                  34.4    38.1    41.1    5.7       0.340   0.163
   degeneration     xrdeg                         28.0    26.6    25.8    3.8
   boost bank       xc1p to xc7n, xs1 to xs7,     25.4    19.8    16.3    3.1
                    xrbias1a to xrbias7b
   cascodes         xmcasp, xmcasn                23.5    18.9    15.5    2.7
   common-mode loop xrsensep, xrsensen, xrreftop, 6.7     6.2     6.0     0.2       0.071   0.034
                    xrrefbot, the five xmota,
                    xmcmsource, xmcmdiode, xccomp
   mirror diode     xmbias                        2.1     2.2     2.3     0.0
   decoder          xsinv, xst, xsb01, xsn01 (44) 0.9     0.7     0.5     0.0       0.000   0.000
   CTLE             all of the above              144.3   136.6   132.7   100       2.424   1.163
   TIA              xafe.xtia                     400.3   377.2   330.8
   pads             xafe.xpad, xafe.xpaddummy     21.4    21.4    18.9
   aggressor lanes  xaggressor_a, xaggressor_b    8.5     8.9     7.8
   bias             xbias                         3.9     4.0     4.0
   LA               xafe.xla                      2.2     1.4     0.8
   bond wires       xwires                        1.3     1.5     1.4
   slicers          xslicer0 to xslicer3, rclock  0.0     0.0     0.0
   total                                          426.1   401.9   357.1
   ================ ============================= ======= ======= ======= ========= ======= ========

The CTLE's share at ss falls from 195.1 to 144.3 nArms and its current at tt from
3.463 to 2.424 mA (1.662 to 1.163 pJ/bit), and the lane's input noise at ss from 443.0
to 426.1 nArms, within the project's aim of 428 nArms. The tails, trim devices and
degeneration together give 82.2 nArms against 138.2 nArms before. The bleed sources
(76.8 nArms) and the loads (68.3 nArms) now lead. Both are fixed by unity gain at the
code 7 that the crossings need, and the bleed already runs at a gm/Id of 4. The TIA's
share at ss rises from 397.0 to 400.3 nArms, because code 4's boost moved from 5.72 to
5.66 dB and its shape with the new bank.

9.3 Boost of both cuts
----------------------

The table below gives the boost at 1.25 GHz of every code behind the TIA follower, the
first cut from the table of section 8 before this cut (the locked corners on the work
tree of 285a2a8 and the crossings from ``make crossed`` on 3e8e25d) and the second cut
from ``tclsh bench/sim.tcl bench/ctle_ac.sp CORNER DIR`` on commit be3932b, both on the
schematic. Each cell gives the first cut, then the second.

.. table:: CTLE boost behind the TIA follower, first cut and second cut (schematic)

   =========== ============ ============ ============ ============ ============ ============ ============
   boost (dB)  tt           ss           ff           ss_cold      ff_hot_low   ss_bcs       ff_wcs
   =========== ============ ============ ============ ============ ============ ============ ============
   code 0      0.33, -0.02  0.42, -0.04  0.28, 0.01   0.47, 0.02   0.27, -0.02  0.42, 0.05   0.29, -0.05
   code 1      1.32, 0.87   1.70, 1.18   0.99, 0.63   1.71, 1.22   1.04, 0.62   1.21, 0.73   1.47, 1.08
   code 2      2.47, 2.12   3.09, 2.70   1.89, 1.59   3.08, 2.77   1.98, 1.56   2.14, 1.69   2.84, 2.65
   code 3      3.72, 3.55   4.47, 4.27   2.93, 2.78   4.49, 4.40   3.02, 2.71   3.17, 2.83   4.28, 4.35
   code 4      4.93, 4.92   5.72, 5.66   4.01, 4.02   5.79, 5.88   4.08, 3.88   4.19, 3.98   5.64, 5.90
   code 5      6.54, 6.67   7.29, 7.31   5.54, 5.74   7.47, 7.67   5.54, 5.46   5.61, 5.52   7.42, 7.82
   code 6      9.16, 9.25   9.61, 9.51   8.28, 8.58   10.05, 10.15 8.03, 7.95   8.00, 7.94   10.21, 10.51
   code 7      12.69, 12.72 12.16, 12.04 12.91, 13.33 13.14, 13.14 11.66, 11.70 11.43, 11.57 13.77, 13.81
   supply (mA) 3.46, 2.42   2.86, 2.03   4.22, 2.92   2.87, 2.03   3.64, 2.55   3.40, 2.42   3.56, 2.45
   =========== ============ ============ ============ ============ ============ ============ ============

Code 0 stays within 0.06 dB of flat and code 7 keeps at least 11.57 dB (ss_bcs) at
every corner and crossing, with no code below the one beneath it. Codes 1 to 6 sit
within 0.6 dB of the first cut at ss, and code 4, at which the noise is measured, within
0.06 dB at ss and tt. The supply is the code 0 CTLE's own, without its bias pin.

9.4 Lane and front end with the second cut
------------------------------------------

The lane bench ran at each locked corner on commit be3932b with ``tclsh bench/lane.tcl
-corner CORNER -tia build/layout/tia_lane.spice -dir DIR`` (extracted TIA, schematic
blocks), the logic training its codes on the model's table of the same run. The table
below gives the first cut's figures from the sign-off run of c2a1f64 (section 3) and
the second cut's, in that order.

.. table:: Lane with the first and second CTLE cut (extracted TIA)

   ============================= =================== =================== ===================
   figure                        tt                  ss                  ff
   ============================= =================== =================== ===================
   CTLE code                     5, 5                5, 5                6, 6
   trim code                     257, 256            257, 257            257, 257
   bit errors                    0 of 144, 0 of 144  0 of 136, 0 of 136  0 of 144, 0 of 144
   eye height (mVppd)            427.7, 409.6        294.0, 280.6        566.5, 529.7
   eye width (UI)                0.859, 0.859        0.781, 0.766        0.875, 0.859
   model long-run height (mVppd) 412.9, 396.4        264.9, 252.2        564.6, 526.6
   model long-run width (UI)     not recorded, 0.859 not recorded, 0.766 not recorded, 0.875
   width difference (UI)         0.031, 0.031        0.047, 0.062        0.016, 0.031
   model against transistors (%) 0.03, 0.12          0.67, 0.84          1.36, 1.41
   lane energy (pJ/bit)          4.901, 4.402
   ============================= =================== =================== ===================

Every lane row is met at the three corners. The eyes are 4 to 7% lower, because the
second cut's low-frequency gain is 0.0 dB against 0.6 dB at ss, and the width at ss is
one step of 1/64 UI narrower. The model's width against the transistors' at ss grows
from 0.047 to 0.062 UI, and at ff from 0.016 to 0.031 UI, so the project's row of at
most 0.03 UI is now missed at ff as well (by 0.001 UI). The long-run width at ss less
that difference is 0.704 UI, against the project's 0.6 UI. Those widths were counted
in whole steps and with LA stage 2 at one unit. With stage 2 at two units and the
edges interpolated (rufrx bit-by-bit model, sections 4 and 10.2), the CI run of 2fe4744
gives 0.014, 0.026 and 0.008 UI at tt, ss and ff, and the lane's eye at ss 277.2 mVppd
and 0.799 UI wide.

The crosstalk bench (``tclsh bench/xtalk.tcl -corner ss -tia build/layout/tia_lane.spice
-dir DIR``) gave a closure of 7.78% at code 4 at ss, with the CTLE output's inner eye
at 36.60 mV held and 33.75 mV running, against 25%. The operating-point bench at ss
(``tclsh bench/oppoint.tcl -corner ss -tia build/layout/tia_lane.spice -dir DIR``)
gave a least headroom of 52.5 mV in the TIA as before, and 61.7 mV at the CTLE's
output, still set by the common-mode loop's ``xmotaref``. At ss the trim devices keep
103 mV of saturation margin and the tails and the pair 111 mV. The
extracted TIA's bandwidth at ss with the second cut as its load is 1.020 GHz against
1.007 GHz (``signoff sim signoff/tia.toml tia --corner ss``).

The planted fault on the model's eye row drew the first cut's Rdeg a decade long. In
the second cut the resistor tails give most of the degeneration, and the same slip
leaves the model's long-run eye at ss at 247.26 mVppd with code 5 (``tclsh
bench/lane.tcl -corner ss -stop model -tia build/layout/tia_lane.spice -dir DIR`` on a
copy of d082c07 with the patch), so that fault is a listed miss (rufrx design failures,
Planted fault after the second cut).

9.5 Crossings
-------------

The crossings' figures that involve the CTLE were run again on commit be3932b with the
commands of ``bench/crossed.tcl`` one bench at a time: ``tclsh bench/sim.tcl
bench/tia_tb.sp CORNER DIR`` and ``bench/ctle_ac.sp`` on the schematic, and ``tclsh
bench/oppoint.tcl`` and ``tclsh bench/noise.tcl`` with ``-corner CORNER -dir DIR -tia
build/layout/tia_lane.spice``. The table below gives the first cut's figures from the
run of 3e8e25d (rufrx crossed corners, section 7) and the second cut's, in that order.

.. table:: Crossings with the first and second CTLE cut

   ================================== ================ ================== ================== =============
   figure                             ss_cold          ff_hot_low         ss_bcs             ff_wcs
   ================================== ================ ================== ================== =============
   TIA bandwidth, schematic (GHz)     1.219, 1.237     1.506, 1.535       1.242, 1.259       1.666, 1.719
   CTLE code 0 boost (dB)             0.471, 0.023     0.269, -0.024      0.417, 0.050       0.292, -0.054
   CTLE code 7 boost (dB)             13.14, 13.14     11.66, 11.70       11.43, 11.57       13.77, 13.81
   least headroom (mV), extracted TIA 74.8, 74.8       56.3, 57.0         56.5, 56.5         76.6, 76.6
   input noise (nArms), extracted TIA 421.5, 413.6     424.5, 395.4       431.9, 404.0       396.1, 393.9
   CTLE supply (mA)                   2.87, 2.03       3.64, 2.55         3.40, 2.42         3.56, 2.45
   CTLE code chosen                   5, 5             6, 6               6, 6               no lane
   bit errors, of bits compared       0 of 136, no run 0 of 144, 0 of 144 0 of 136, 0 of 136 no lane
   eye height (mVppd)                 493.6, no run    270.4, 260.5       246.6, 233.2       no lane
   eye width (UI)                     0.750, no run    0.844, 0.828       0.781, 0.781       no lane
   model against transistors (%)      1.51, no run     2.40, 2.41         1.96, 1.78         no lane
   long-run eye height, model (mVppd) 449.0, 430.5     267.3, 257.5       223.8, 211.1       no lane
   ================================== ================ ================== ================== =============

The lanes ran with ``tclsh bench/lane.tcl -corner CORNER -tia
build/layout/tia_lane.spice -dir DIR``. Every figure of the front end is met as before,
and the trained lane meets every lane row at ff_hot_low and ss_bcs with the codes of the
first cut.

At ss_cold the second cut's lane transient found no operating point. Characterisation,
the model's long run (430.5 mVppd at code 5) and the logic ran, but the transient's
operating point failed after gmin and source stepping, with a singular matrix at a
resistor node of an aggressor lane's TIA and a time step too small at that lane's pad
diode, so the lane gave no figure. The same bench on the circuits of a1defe8 reproduced
the first cut's figures above (493.64 mVppd, 0.750 UI), its operating point found by
gmin stepping. The deck of the failed run with the first cut's CTLE put back, but with
the nodesets and codes of the second cut's characterisation, failed the same way, so
the cause lies in the starting point rather than in the CTLE alone. It is not mended. At ff_hot_low and ss_bcs the least headroom lies in
the CTLE, at its cascode ``xmcasp`` (57.0 mV) and at the common-mode amplifier's
``xmotaref`` (56.5 mV), neither of which this cut changed. The front-end start-up bench (``tclsh bench/frontend_startup.tcl -corner
CORNER -tia build/layout/tia_lane.spice``) left no node off by more than 1 uV at ss_cold
and ff. It was not run at the other corners.

