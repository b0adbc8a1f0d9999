=====================================
rufrx overload at 1.6 mApp
=====================================

1 Condition
===========

The overload row of the specification is a stretch row. It asks for PRBS7 without bit
errors at 1.6 mApp of victim photocurrent, at the slow corner, on transistors. The
victim swings from 0.18 to 1.78 mA (10 dB extinction) with a mean of 0.986 mA over a
PRBS7 period, eighty times the normal 20 uApp. Both aggressors run at their normal
drive of 22 to 222 uA. The row gates nothing, and it is expected to stay unmet until
the TIA has a wider sink and an input clamp.

2 Bench
=======

The bench is ``bench/overload.tcl``, run by ``make overload`` (``signoff sim
signoff/rufrx.toml overload --corner ss``). It trains the lane as the lane bench does,
at the normal photocurrent. The blocks are characterised at the corner, the model
writes its flip table, the logic chooses the CTLE and trim codes on that table, and the
model places the four clock phases at its eye centre for those codes. The whole lane
then runs on the chosen codes with the extracted TIA, the lane's bench environment and
the victim's photocurrent raised to 1.6 mApp. Every source starts at its PRBS mean, so
the transient starts from the operating point at the mean photocurrent, as in the lane
bench.

The run is 188 bits long: 36 bits of settling, one PRBS7 period of 127 compared bits,
and 25 bits that cover the pipeline latency and the last word's capture. The received
bits are read from the capture flip-flops 1 ns after each rising edge of ``clk_div``,
as in the lane bench. The count of bit errors is the fewest errors at any latency from
1 to 20 ns, which is the lane bench's rule. A PRBS7 matches itself at one shift only,
so the count can be zero only when the lane delivers every compared bit. Without a
single captured word every settled bit counts as an error.

Replicas of the TIA's load (rppd, 1 um by 11.2 um), sink (rppd 1 um by 24 um and
rhigh 1 um by 2.4 um in parallel) and sink degeneration resistor (rppd, 4 um by
7.6 um) sit in the testbench, each across 1 V, and give their conductance at the
corner. The analysis turns the node voltages of the main TIA half into the currents
of the table below with them.

.. table:: Figures of the overload bench

   ============================ =====  ==================================================
   figure                       unit   meaning
   ============================ =====  ==================================================
   ``bit_errors``               bits   fewest errors at any latency (stretch row)
   ``bits_checked``             bits   settled bits compared
   ``latency_ns``               ns     latency of that count
   ``received_ones_pct``        %      ones among the captured bits
   ``tia_input_min_v``, max     V      TIA input node over the run
   ``tia_input_start_v``        V      TIA input node at the mean photocurrent
   ``cg_drain_min_v``, max      V      common-gate drain of the main half
   ``load_current_min_ua``, max uA     current in the main half's load resistor
   ``regulated_gate_min_v``,    V      gate of the common-gate device
   max
   ``sink_gate_start_v``, end   V      gate of the sink loop device
   ``sink_loop_start_ua``, end  uA     current of the sink loop device
   ``sink_resistor_start_ua``   uA     current of the sink resistor at the mean
   ``tia_output_min_mv``, max   mV     TIA output, main less dummy
   ``slicer_input_min_mv``, max mV     slicer input, differential
   ``cpu_s_per_bit``            s      CPU time of the lane run per bit
   ``training_cpu_s``           s      characterisation and model
   ``cpu_s``                    s      all of the bench
   ============================ =====  ==================================================

3 Result
========

The figures below come from the release sign-off run of a clean clone of 67a9cbc
(extracted TIA). A work-tree run of ``signoff sim signoff/rufrx.toml overload --corner
ss`` with the same bench before that commit gave the same figures, CPU times aside. Training at the normal
photocurrent chose CTLE code 5 and trim code 256 with ``clk0`` at 0.7377 ns, as the
lane bench does at ss. At 1.6 mApp the lane then made the errors below.

.. table:: Overload bench at ss, run of 67a9cbc

   ============================ ==========
   figure                       value
   ============================ ==========
   ``bit_errors``               29 bits
   ``bits_checked``             135 bits
   ``latency_ns``               5.973 ns
   ``received_ones_pct``        46.9 %
   ``tia_input_min_v``, max     0.289, 1.823 V
   ``tia_input_start_v``        0.557 V
   ``cg_drain_min_v``, max      0.359, 1.197 V
   ``load_current_min_ua``, max -16.9, 231 uA
   ``regulated_gate_min_v``,    0.064, 1.119 V
   max
   ``sink_gate_start_v``, end   1.14, 1.14 V
   ``sink_loop_start_ua``, end  764, 773 uA
   ``sink_resistor_start_ua``   222 uA
   ``tia_output_min_mv``, max   -648, 44 mV
   ``slicer_input_min_mv``, max -658, 491 mV
   ``cpu_s_per_bit``            6.95 s
   ``training_cpu_s``           572 s
   ``cpu_s``                    1878 s
   ============================ ==========

The stretch row misses with 29 bit errors of 135 compared. It gates nothing.

4 Why the lane fails
====================

The mean of 0.986 mA is carried at the start, but only just. The sink loop's gate sits
at the supply for the whole run, so the loop device is fully on and carries 764 uA,
and the sink resistor 222 uA. The input node had to rise from its normal 0.38 V to
0.557 V for them to take the mean, which spends most of the common-gate device's
headroom before any data arrives.

The swing is what breaks the lane. A one asks 0.8 mA more than the mean of the input
node, and a zero 0.8 mA less, while the common-gate device carries about 170 uA. On a
one the device turns off (the load current falls to zero and below, as the drain
clamp lifts the drain over the supply), and the excess charges the 350 fF of pad,
ESD and junction at the input until the pad's ESD diode to the supply conducts, at
1.82 V. On a zero the load cannot pass the current, the drain clamp feeds the drain
from the regulated gate, and the input falls to 0.29 V. The input thus swings 1.5 V,
slewing about 0.9 V a bit, and the dummy half does not follow, so the TIA's output
runs from -648 to +44 mV about its balance point. The limiting amplifier and the
slicers receive a signal that lies mostly on one side of that point, and its
crossings move with the input's slewing. Which bits fail was not examined.

5 What would carry it
=====================

Neither part alone would carry it, by the figures above; neither was simulated.

* **The sink loop.** A wider loop device would hold the mean with the input back at
  0.38 V, and so return the common-gate device's headroom. It does nothing for the
  swing, which is 0.8 mA either way of the mean against a 170 uA common-gate current.
  At 0.38 V the loop device would have to sink about 0.8 mA, some five times its
  width, which adds its drain capacitance at the input.
* **An input clamp.** A shunt device from the input to ground, driven by a slow peak
  detector of the TIA's output (an automatic gain control of the input), would take
  the photocurrent's excess above the mean, so that the common-gate device sees a
  swing within its current. With it, and the wider loop for the mean, the TIA would
  limit rather than cut off, and the slicers would take the decisions at a limited
  but unclipped eye. Its gate and drain capacitance fall on the input node, whose
  bandwidth at ss is already below the TIA's own row (rufrx design failures, section
  14), so the clamp's device must stay small and off at the normal photocurrent.

The review of the plan expected this (finding R9 of the rufrx design review). Both
parts were later designed and run on the schematic of an unlanded branch, as section
6 gives.

6 Designs run on the schematic
==============================

Three designs of the overload path were run with this bench at ss on the schematic
TIA of an unlanded branch of the TIA's second cut, each with a check that failed the
bench when the sink loop's mean current over the last PRBS7 period differed from its
value at the operating point by more than 2%. The table below gives their figures.

.. table:: Overload designs at ss, schematic TIA, unlanded branch

   ======================================================= ========== ======== ==============
   design                                                  bit errors drift    input (V)
   ======================================================= ========== ======== ==============
   wider loop device (48 um) on the input                  3 of 136   +4.6%    0.21 to 0.65
   and a symmetric input clamp, 32 um shunt                0 of 136   +0.22%   0.21 to 0.56
   degeneration switched out at overload, 16 um shunt      0 of 136   -1.11%   0.20 to 0.59
   ======================================================= ========== ======== ==============

The clamp ties the input through the shunt to a low-impedance copy of the input's own
level, made by a replica of the booster at 1/16 of its width driving a follower whose
current flows only at overload, so that over PRBS7 it carries about none of the mean
(41 uA of a 0.99 mA mean in the last design). A PMOS detector on the regulated gate
charges the shunt's gate within about a bit. The last design moves the TIA's figures
at the normal drive by under 1.2% and its noise by 0.4 to 0.8%, and the shunt stays
off there. Its threshold lies above 400 uApp at ss and near 300 uApp at ff, outside
the plan's 200 to 300 uApp, because the detector is referred to the supply. It is not
in the lane as built, whose noise at ss keeps 7 nArms of margin after the TIA's
second cut (rufrx design failures, section 18), so the lane's figures in section 3
stand and the row stays a listed miss.
