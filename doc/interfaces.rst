=====================================
rufrx block interfaces
=====================================

1 Conventions
=============

Every leaf block is one subcircuit in ``spice/BLOCK.sp`` on the SG13G2 low-voltage
devices (``sg13_lv_nmos``, ``sg13_lv_pmos``), the kit's resistors (``rsil``, ``rppd``,
``rhigh``), ``cap_cmim`` and the ESD diodes. The supply is ``vdd`` at 1.14 to 1.26 V and
``vss`` is 0 V. The parents ``la``, ``afe`` and ``lane`` only connect leaves.

The analog path is differential from the TIA onwards and non-inverting through every
block, so ``outp - outn`` has the sign of ``inp - inn`` at low frequency. More light on
the detector gives a positive differential signal, and a 1 at the slicer and in ``data``.

Instance names carry the role of each device, because the operating-point bench reads
the saturation margin of every amplifying device by name.

.. table:: Instance name prefixes

   ======== ===================================================================
   prefix   device
   ======== ===================================================================
   ``xm``   MOS biased in saturation in the analog path (pairs, loads, tails,
            mirrors, followers)
   ``xs``   MOS used as a switch or in triode, and every MOS of clocked or
            digital logic
   ``xr``   kit resistor
   ``xc``   kit capacitor (``cap_cmim``)
   ``xd``   kit diode
   ``cw``   estimated wire load, a plain capacitor, removed once the block is
            drawn
   ======== ===================================================================

Junction areas and perimeters are the kit model's own, computed from ``w`` and ``ng``
when ``as`` and ``ad`` are left at 0, unless a file gives them.

2 Bias
======

The ``bias`` block takes ``iref`` (50 uA flowing into the pin from the chip's
reference) and sources one current into the ``ibias`` pin of each analog block. The
receiving block sinks it in an NMOS diode of its own and mirrors it as needed. Over the
specification's supply and temperature ranges the ``iref`` pin sits at 0.513 V (fast
devices, 85 °C) to 0.755 V (slow devices, −20 °C), because the two gate-source voltages
of the diode stack at the pin rise at slow devices and low temperature. The reference
must therefore work with 0.385 V across it at 1.14 V and −20 °C with slow devices,
against 0.470 V at ss. These levels come from the operating-point bench on the
extracted TIA at tt, ss, ff and the four crossed corners (rufrx crossed corners,
section 1), which reach both ends of the supply and temperature ranges: ``tclsh
bench/crossed.tcl -corners "tt ss ff ss_cold ff_hot_low ss_bcs ff_wcs" -lane ""
-benches oppoint -tia build/layout/tia_lane.spice`` on commit 5245623, figure
``iref_pin_v``.

Two kinds of output are given. The TIA's currents set its follower levels, its sink
loop's base current and its loop amplifier, none of which scales with a resistor, so
``ib_tia`` is a copy of ``iref``. The CTLE and the LA stages hold their output common
mode at a fixed fraction of ``vdd`` across ``rppd`` loads, so their load currents go
as vdd / R. Their pins get a current of the same law from a tracking reference, an OTA
that forces vdd / 4 across an ``rppd`` through a PMOS pass device, so that each block's
common-mode loop carries only mismatch, the CTLE's gm Rdeg holds over the passives and
the trim DAC's unit current follows the first LA stage. The law is

   I = 50 uA x (vdd / 1.14 V) x R\ :sub:`ss` / R

with R the tracking resistor at the corner and R\ :sub:`ss` its value at ss, so every
pin carries the 50 uA of the first cut at ss, where the locked rows are tightest. A
constant-gm reference was not used, because in weak inversion its current follows
T / R, a third higher at ss_bcs and ff_hot_low than the law above.

.. table:: Bias outputs

   ============ =============== ==========================
   pin          receiving block current into the block
   ============ =============== ==========================
   ``ib_tia``   tia             50 uA, copy of ``iref``
   ``ib_ctle``  ctle            tracking, 50 uA at ss
   ``ib_la1``   la stage 1      tracking, 50 uA at ss
   ``ib_la2``   la stage 2      tracking, 50 uA at ss
   ``ib_la3``   la stage 3      tracking, 50 uA at ss
   ``ib_trim``  trimdac         tracking, 50 uA at ss
   ============ =============== ==========================

The table below gives the outputs into each receiving block's own bias device, from
``bench/bias_tb.sp`` on the schematic (``tclsh bench/sim.tcl bench/bias_tb.sp CORNER``
at e8f8628). The compliance error is the worst deviation of any output from its target
while its pin is swept from 0.3 to 0.8 V, and the loop figures are those of the
tracking OTA's loop, broken by a series injection at its sense input.

.. table:: Bias outputs at each corner (schematic)

   ===================== ====== ====== ====== ======= ========== ====== ======
   figure                tt     ss     ff     ss_cold ff_hot_low ss_bcs ff_wcs
   ===================== ====== ====== ====== ======= ========== ====== ======
   ``ib_tia`` (uA)       50.5   50.3   50.8   50.2    50.7       50.3   50.8
   tracking output (uA)  59.1   50.0   70.0   50.9    61.9       60.9   57.5
   law (uA)              58.5   50.0   68.7   50.9    61.1       61.1   56.3
   error from law (%)    0.95   0.07   1.92   -0.07   1.33       -0.23  2.23
   compliance error (%)  1.1    2.6    2.0    1.7     2.4        3.9    2.3
   least margin (mV)     163    104    113    87      65         104    77
   loop gain (dB)        36.2   35.8   35.1   37.9    33.1       34.9   34.9
   unity gain (MHz)      2.1    1.8    2.4    2.6     1.6        1.6    2.6
   phase margin (deg)    82     83     82     81      84         84     81
   supply (uA)           442    392    502    396     458        453    433
   ===================== ====== ====== ====== ======= ========== ====== ======

Every output starts from a supply ramp of 1 us or 100 us at every corner and crossing
(``bench/bias_startup_tb.sp``, the row ``bias_startup``), with ``iref`` following the
supply. An output has started when it reaches 95% of its final value within 20 us of
the end of the ramp and settles within 10% of its target, because a loop that latches
settles without ever reaching its target.

3 Signal interfaces
===================

The levels below hold at every corner in the operating point with the photocurrent at
its PRBS mean.

.. table:: Interface levels

   ===================== ==================== ============== ===========================
   interface             nets                 common mode    signal
   ===================== ==================== ============== ===========================
   detector to tia       ``in``, ``in_dummy`` 0.3 to 0.5 V   photocurrent into ``in``
   tia to neighbours     ``cancel_a``,        capacitive     -1.2 to -1.6 times ``in``
                         ``cancel_b``                        through 4.9 fF each
   tia to ctle           ``outp``, ``outn``   0.75 to 0.9 V  2.5 kOhm, mean removed
   ctle to la            ``outp``, ``outn``   0.85 to 1.0 V  boost by ``boost[2:0]``
   la stage to la stage  ``outp``, ``outn``   0.85 to 1.0 V  about 8 dB a stage
   la to slicers         ``outp``, ``outn``   0.85 to 1.0 V  at least 500 mVppd limited
   slicer to demux       ``q``                CMOS           1 when inp > inn
   demux to logic        ``q0``, ``q1``       CMOS           pairs every 3.2 ns
   ===================== ==================== ============== ===========================

The TIA output is pseudo-differential. ``outp`` comes from the main half and ``outn``
from the dummy half. The main half's slow loop (below 100 kHz) compares the two
drains and sinks the mean photocurrent, and the followers are AC coupled (corner 50
to 84 kHz), so the mean of ``outp`` equals ``outn``. ``outn`` leaves through a 4 kOhm
and 4 pF filter.

The trim DAC drives the first LA stage's load. Its code is offset binary, so code 256
adds nothing, and each code above 256 raises ``outp - outn`` by 0.25 mV referred to the
LA input. ``boost`` code 0 gives the least boost and code 7 the most. The CTLE decodes the code
into seven thermometer branches, so code 4 sits near the middle of the span in dB.

4 Clocks and timing
===================

The bench drives ``clk0`` to ``clk3`` at 625 MHz, 90 degrees apart, with 50 ps 20-80%
edges through 100 Ohm each. Slicer ``k`` and demux ``k`` are clocked by ``clkk``. A
slicer decides on the rising edge of its clock and holds ``q`` until its next decision.

Bit ``n`` of the stream is decided by slicer ``n mod 4``. Each demux latches its
slicer's ``q`` on alternate falling edges of its clock and a third latch aligns the
pair, so demux ``k`` changes ``q0`` and ``q1`` together 2.4 + 0.4k ns after a rising
edge of ``clk0``, plus its own delay of 0.22 ns (0.32 ns at ss), once every 3.2 ns.
``clk_div`` is ``clk3`` divided by two and rises 1.44 to 1.63 ns after a rising edge
of ``clk0``, near the middle of the 2.0 ns window in which all eight bits are stable.

.. table:: Data word

   ============ ============= =================
   data bit     source        stream bit
   ============ ============= =================
   ``data[0]``  demux 0 q0    first (earliest)
   ``data[1]``  demux 1 q0    second
   ``data[2]``  demux 2 q0    third
   ``data[3]``  demux 3 q0    fourth
   ``data[4]``  demux 0 q1    fifth
   ``data[5]``  demux 1 q1    sixth
   ``data[6]``  demux 2 q1    seventh
   ``data[7]``  demux 3 q1    eighth
   ============ ============= =================

``rst_n`` is asynchronous at the lane's port. The ``rstsync`` block synchronises its
release to ``clk0`` and passes it on through flip-flops on ``clk1``, ``clk2`` and
``clk3``, so that demux 0 to 3 and ``clkdiv`` leave reset in clock order, in the same
1.6 ns cycle, whatever the release time.

.. table:: Reset outputs

   ============ ==================== ======================
   pin          domain               receiving block
   ============ ==================== ======================
   ``rst0_n``   ``clk0``             demux 0
   ``rst1_n``   ``clk1``             demux 1
   ``rst2_n``   ``clk2``             demux 2
   ``rst3_n``   ``clk3``             demux 3 and clkdiv
   ============ ==================== ======================

5 Loads
=======

Each block is simulated with its next stage as its load. Each ``data`` output drives
the D input of a kit flip-flop (``sg13g2_dfrbpq_1``) and 10 fF of wire, and ``clk_div``
drives the clocks of the eight flip-flops and 20 fF of wire.
