=====================================
rufrx model characterisation
=====================================

1 Design
========

The lane model takes every block parameter from ngspice runs of the transistor blocks
at the corner being judged. Four decks are written and run by ``characterise DIR``
(``bench/lib/characterise.tcl``), which reads the same header, cell netlist and bench
parts as the lane bench, so the model sees exactly the circuit that carries the PRBS.
The results are reduced by ``python3 -m rufrx.characterise`` and written to
``DIR/characterisation.json``. By hand, one corner is run with
``tclsh bench/characterise.tcl -corner tt -dir build/char/tt``, which prints the main
figures and ``characterise_cpu_s``.

Every figure below comes from the schematic. No mismatch is applied, so offsets are
systematic and small.

2 Runs
======

The four runs, their sources and their loads are listed below. Every deck file and
result in the run folder starts with ``char_``.

.. table:: Characterisation runs

   ============ ============================== ================================ =============================
   run          source                         load                             analyses
   ============ ============================== ================================ =============================
   front end    1 mA AC on one photocurrent    victim LA, four slicers in       per CTLE code: op, three AC
                at a time, every photocurrent  reset (clocks low), 8 fF on each sweeps
                at its PRBS mean               slicer output
   noise        as front end                   as front end                     per CTLE code: ``.noise``,
                                                                                sparse solver
   LA           PWL through 480 Ohm (``rppd``  four slicers clocked at 625 MHz  op, AC at 1 MHz, op with each
                as the CTLE load) and 10 fF a  through 100 Ohm, 83 ps ramps     trim bit flipped, transient
                side, at 10/13 of vdd                                           of 35.2 ns
   slicer       DC level a cycle through       8 fF on each q, clocked as in    transient of 41 ns
                290 Ohm (three ``rppd`` units  the lane
                as the LA's last stage), at
                0.76 vdd
   ============ ============================== ================================ =============================

The front-end run is the lane's own front-end deck, with detectors, bond wires, both
aggressor lanes, the lane supplies, the 50 uA reference and the victim's bias block.
The boost pins are moved to sources, so the eight codes and three sources share one
ngspice session. The output is ``v(ctle_outp) - v(ctle_outn)`` inside the victim's
``afe``, loaded by the LA as in the lane. The frequency grid is f_k = k df with
df = 1/(256 UI) = 9.765625 MHz and k = 1 to 2560, which ends at 25 GHz.

The LA run uses ``la`` with its trim DAC at code 256 and the lane's bias block, whose
TIA and CTLE outputs are sunk in copies of those blocks' bias diodes. The transient
carries PRBS7 in groups of 12 bits at 4, 8, 16, 32, 64, 128 and 200 mVppd after 4
bits at zero, with 83 ps edges, so the fit sees the linear and the limited regions.

The slicer run drives each of the four slicers with its own sequence of levels. After
a lead decision at -5 mV, each level L of 3, 2, 1.5, 1, 0.5 and 0.1 mV is applied as
+L, +L, -L, -L, so every level follows a decision of either sign. The input moves
100 ps after each falling clock edge.

3 Reduction
===========

The parameters are taken from the runs as follows.

.. table:: Parameters and their reduction

   ==================================== ==================================================================
   parameter                            reduction
   ==================================== ==================================================================
   ``frontend.<lane>.<code>``           complex response in V/A, 1000 times the output for 1 V of AC on
                                        the detector's ``photo`` node, which reads volts as milliamps
   ``frontend.offset_v``                DC differential CTLE output at the PRBS mean, per code
   ``frontend.noise_rms_v``             ``onoise_total`` at the CTLE output, 1 MHz to 1.75 GHz,
                                        20 points a decade, per code
   ``limiter.gain``, ``swing_v``,       least squares of delay(pole(A tanh(G (x + o) / A))) on the
   ``pole_hz``, ``delay_s``             differential LA pins, resampled to 1 ps, first 2 ns left out
   ``limiter.offset_v``                 LA output at zero input over its 1 MHz gain, held in the fit
   ``limiter.fit_rms_v``                rms of the fit residual
   ``trim.bit_weight_v``                change of the first-stage output when the bit is flipped from
                                        code 256, over the first stage's 1 MHz gain
   ``slicer.offset_v``                  input at which the latch difference, taken when the latch
                                        common mode falls to 0.55 vdd, is zero, fitted with a term for
                                        the previous decision over levels up to 1.5 mV
   ``slicer.sensitivity_v``             smallest tested level at and above which every slicer's ``q``
                                        is right at the falling clock edge (where the demux samples it)
                                        for both signs after either decision
   ``slicer.buffer_delay_s``            clock pin to ``clki``, both rising through vdd/2, mean of all
                                        edges of all four slicers
   ==================================== ==================================================================

The sign conventions are those of the lane. More victim light gives a positive
``outp - outn``. A set trim bit raises ``outp - outn``, so its weight is positive, and
v_trim(code) is the sum of the set bits' weights less the weight of bit 8. A slicer
decides 1 when its input plus ``offset_v`` is positive, and the LA's ``offset_v`` is
added to its input in the same way.

Each response is checked before it is written. Its pulse response, taken with every
second bin (a 128 UI window), must keep its peak within 1%, and the last tenth of the
256 UI window must hold less than 1% of the peak. A run that fails this check, a
missing vector or figure, or an unreadable table stops the characterisation.

4 Results
=========

The figures below were printed by ``tclsh bench/characterise.tcl`` at each corner
(schematic). Pulse peaks are signed, for one UI of 20 uA on the victim or 200 uA on
one aggressor, at the CTLE output.

.. table:: Characterisation at the three corners (schematic)

   ====================================== ========= ========= =========
   figure                                 tt        ss        ff
   ====================================== ========= ========= =========
   victim pulse peak, code 0 (mV)         36.0      33.9      35.4
   victim pulse peak, code 2 (mV)         40.0      38.5      38.1
   victim pulse peak, code 4 (mV)         46.4      45.6      42.9
   victim pulse peak, code 7 (mV)         89.3      87.4      81.4
   aggressor pulse peak, code 2 (mV)      -2.92     3.44      -2.28
   aggressor pulse peak, code 4 (mV)      -4.04     -4.56     -3.05
   aggressor pulse peak, code 7 (mV)      -9.19     -10.27    -6.99
   CTLE output offset, any code (uV)      0.1       0.0       0.2
   CTLE output noise, code 2 (uVrms)      777       857       670
   CTLE output noise, code 4 (uVrms)      932       1046      774
   limiter G                              12.29     9.47      15.47
   limiter small-signal gain at 1 MHz     11.51     8.84      14.62
   limiter A (mV)                         632       585       672
   limiter pole (GHz)                     1.44      1.36      1.53
   limiter delay (ps)                     91.3      103.4     83.7
   limiter fit error (mVrms)              26.3      23.5      27.3
   LA offset at code 256 (uV)             -36       -43       -33
   trim bit 0 weight (mV)                 0.244     0.293     0.206
   trim bit 8 weight (mV)                 60.9      73.0      51.6
   slicer offset, all four (uV)           -33       -36       -20
   slicer sensitivity (mV)                1.5       1.0       1.5
   clock buffer delay (ps)                59.6      74.8      48.9
   CPU, all four runs (s)                 246       264       235
   ====================================== ========= ========= =========

Aggressors A and B give the same response to four digits, because the bond wires are
symmetric about the victim. The pulse-response check left at most 0.02% of the peak in
the tail and changed the peak by at most 0.006% at every corner. The CTLE output sits
at 0.924 V (tt), 0.877 V (ss) and 0.971 V (ff).

Of the CPU time, the front-end run takes 131 to 149 s, the LA run 49 to 61 s, the
noise run 19 to 27 s and the slicer run 26 to 31 s. The front-end AC sweeps dominate. Halving the bins would
halve that cost with a peak change below 0.01%, but the grid is kept at 256 UI.

5 Slicer memory
===============

Each slicer's decision depends on its previous one, and the dependence opposes a
repeat. At tt and ff a level of 1 mV after a decision of the same sign is resolved
wrongly for a negative input and rightly for a positive one, and 0.5 mV is resolved
wrongly after the same decision for either sign. At ss the same happens from 0.5 mV
down. After a 1 the threshold therefore lies between +0.5 and +1 mV at tt, and after
a 0 between -1.5 and -1 mV. ``slicer.sensitivity_v`` covers this memory, but it is
quantised to the tested levels. The latch-difference fit of ``slicer.offset_v`` sees
the same memory as a term of about -1.6 mV (tt) early in the regeneration, which is
why the offset is fitted with that term. From the decisions alone, the offset lies
between -0.5 and 0 mV at tt, which holds the fitted -33 uV.

6 Not covered
=============

The TIA bandwidth is not printed by these runs. Mismatch, device noise in transient
and clock jitter are not part of the characterisation. The noise figure is the output
noise of the front end alone and is not referred to the input here.
