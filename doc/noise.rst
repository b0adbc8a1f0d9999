=====================================
rufrx input-referred noise
=====================================

1 Bench
=======

The noise bench holds the front end as it sits in the lane. The victim detector, at
the PRBS7 mean photocurrent of 12.28 uA, drives its bond wire and ``rxpad``. Both TIA
halves, the CTLE at code 4 and the three-stage LA with the trim DAC at code 256 follow
through the ``afe`` parent, and the ``bias`` block feeds them from a 50 uA reference.
The four slicers load the LA, with their clocks held low through 100 Ohm so that they
sit in precharge. Both aggressor lanes are present at their own PRBS means (122.2 and
122.0 uA) and couple in through the bond-wire model, as in the lane bench.

Input-referred noise is the rms output noise over the midband transimpedance, as in
Säckinger's Analysis and Design of Transimpedance Amplifiers for Optical Receivers.
The differential noise at the CTLE outputs is integrated from 1 MHz to 1.75 GHz and
divided by the transimpedance at 100 MHz. That transimpedance is taken from a current
source across the 150 fF junction of the victim detector, so the bond wire is inside
it. Every noise source of the front end therefore passes the TIA and the CTLE at code
4. The detector's ladder resistors, the supplies and the reference are noiseless.

The analysis runs on the sparse solver, because KLU breaks ``.noise``. The noise
sweeps are linear in 1 MHz steps. A decade sweep from 1 MHz ends on its last point
below 1.75 GHz (1.68 GHz at 40 points a decade, 1.58 GHz at 20) and leaves out the
part of the band where the noise density is highest. The deck integrates each
spectrum by trapezoids, which agrees with the integral of ngspice to 0.01% where that
integral is defined. The integral of ngspice turns to NaN when a device term has no
path to the output, as an LA resistor has to the TIA outputs at ss.

2 Figures
=========

``bench/noise.sp`` is run as a command bench by ``bench/noise.tcl``, which replaces
the deck's cell includes with the netlist that signoff supplies and prints the CPU
time of the ngspice run. By hand, ``tclsh bench/noise.tcl -corner ss`` runs it on the
cells in ``spice/``, and ``tclsh bench/sim.tcl bench/noise.sp ss FOLDER`` runs the deck
alone, without the CPU time. The bench prints the figures below.

.. table:: Figures of the noise bench

   ======================= ======= ============================================================
   figure                  unit    meaning
   ======================= ======= ============================================================
   ``input_noise_na``      nArms   output noise over transimpedance, the specification's row
                                   input_noise (at most 450 nArms)
   ``transimpedance_kohm`` kOhm    CTLE differential output over the junction current, 100 MHz
   ``output_noise_uv``     uVrms   differential noise at the CTLE outputs, 1 MHz to 1.75 GHz
   ``tia_noise_na``        nArms   the same measure taken at the TIA outputs
   ``cpu_seconds``         s       user and system CPU time of the ngspice run
   ======================= ======= ============================================================

The deck also writes the integrated term of every device to ``noise_terms.raw`` in
its run folder. ``make noise-split`` sums these terms by device group at ss, tt and ff
(rufrx receive lane datasheet, section 9).

3 Results
=========

The results below come from the schematic with the CTLE's third cut, each from
``tclsh bench/noise.tcl -corner`` at its corner, and the sign-off run gives the same
figures.

.. table:: Noise at CTLE code 4 (schematic)

   ====== ================ ============ ============== ========= =======
   corner transimpedance   output noise input-referred TIA alone CPU
          (kOhm)           (uVrms)      (nArms)        (nArms)   (s)
   ====== ================ ============ ============== ========= =======
   tt     2.52             1005         398            236       23.5
   ss     2.60             1111         427            241       27.4
   ff     2.36             841          357            224       27.6
   ====== ================ ============ ============== ========= =======

The row input_noise is met at every corner, with 5% to spare at ss.

4 Noise gain of the boost
=========================

The TIA alone gives 224 to 241 nArms at its own outputs, close to the 225 nArms of
its budget. Every term then passes the CTLE at code 4, and more than 90% of the
output noise power lies above 500 MHz, where the booster's noise rises with frequency.
With the second-cut CTLE, whose binary bank put code 4 at 9.9 dB of boost at ss near
the top of its span, the same bench gave 586, 610 and 525 nArms at tt, ss and ff. The
booster alone then reached 360 to 450 nArms. The third cut decodes the code into a
thermometer bank and puts code 4 at 5.7 dB at ss, in the middle of the span in dB, as
the plan asks (rufrx design failures, section 3).

5 CPU cost
==========

The bench costs 15 to 25 CPU seconds a corner, depending on the load of the host,
for an operating point, one AC point and three noise sweeps of 1750 points. The sweep that keeps every device term takes
about 250 MB of memory.

6 TIA's second cut
==================

The TIA's second cut widened its bandwidth at the drain node and put the neighbours'
cancelling capacitors and two runs between lanes (4.9 fF and 15 fF each) on its input.
Both raise the noise, because 59% of the output noise power lies between 1 and
1.75 GHz, where code 4 boosts, and the booster's noise there rises with the input
capacitance. The booster now runs at 1.5 times its current in a device 1.5 times
wider, which holds the input level and took about 18 nArms off at equal bandwidth
(rufrx design failures, section 23). The table below gives the bench on the extracted
TIA in the CI run of d51fed2.

.. table:: Noise at CTLE code 4 after the TIA's second cut (extracted TIA)

   ====== ================ ============== =========
   corner transimpedance   input-referred TIA alone
          (kOhm)           (nArms)        (nArms)
   ====== ================ ============== =========
   tt     2.67             420            246
   ss     2.76             443            249
   ff     2.48             380            234
   ====== ================ ============== =========

On the schematic, without the TIA's wiring, the bench gives 474 nArms at ss. The
share of each group at ss on the schematic is in the TIA's header. The row keeps 7
nArms at ss.

