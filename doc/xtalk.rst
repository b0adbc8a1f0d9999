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

Four transient runs of 163 bits are made at each corner, as the table below lists.
The held aggressors carry a constant photocurrent at the mean of their PRBS, so every
run starts from the same operating point, and the victim's bits are the same in all
four.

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

The inner eye height of ``v(ctle_outp) - v(ctle_outn)`` is taken over bits 36 to 156,
121 bits after 36 bits of settling. Each run is read at its own best phase, found
among delays of 0 to 6 UI from the source in steps of 1/64 UI. The closure at a code
is 100 (1 - H\ :sub:`running` / H\ :sub:`held`), and ``closure_pct`` is the larger
of the two codes. The locked limit is 25% at every corner. A closed eye with the
aggressors held, a missing or garbled waveform table and a run that stops short all
fail the bench.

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
   ``cpu_s``                        s      CPU time of all four runs
   ================================ =====  ========================================

3 Results
=========

The figures below come from the schematic, with estimated wire loads, in runs of
``tclsh bench/xtalk.tcl -corner C`` at each corner. The closure meets the limit at
tt and ff and misses it at ss, at both codes.

.. table:: Eye heights at the CTLE output and closure

   ============================== ======= ======= =======
   figure                         tt      ss      ff
   ============================== ======= ======= =======
   code 4, held (mVppd)           42.0    36.8    38.4
   code 4, running (mVppd)        32.7    26.6    32.3
   code 4, closure (%)            22.1    27.8    15.9
   code 7, held (mVppd)           49.2    45.9    46.0
   code 7, running (mVppd)        38.4    31.7    41.6
   code 7, closure (%)            22.0    30.9    9.6
   ``closure_pct`` (%)            22.1    30.9    15.9
   aggressor A input (mV)         14.6    24.2    8.4
   aggressor B input (mV)         14.5    24.2    8.4
   ============================== ======= ======= =======

The closure follows the excursion of the aggressors' TIA inputs, which is largest at
ss (24 mV against 15 mV at tt). Code 7 closes the eye more than code 4 at ss and less
at ff, and the two codes are equal at tt. The coupling is capacitive. Two further pairs of runs
at ss and code 7 were made on copies of the bond-wire model, outside the bench.
Without the capacitance between adjacent wires the closure fell to 1.5%, and without
the mutual inductance it was 32.4%.

4 Cost
======

Each run takes 168 to 307 CPU seconds, 1.0 to 1.9 CPU s a bit, measured while other
simulations shared the machine. The table below gives the CPU time of the four runs
of each corner, which the bench runs two at a time, one thread each.

.. table:: CPU time of one corner

   ======= ======= ===============
   corner  CPU s   wall time, min
   ======= ======= ===============
   tt      1032    8.8
   ss      764     6.4
   ff      831     7.0
   ======= ======= ===============
