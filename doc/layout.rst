=====================================
rufrx TIA layout
=====================================

1 Floorplan
===========

The TIA cell ``tia`` is drawn in Magic from the kit's device generators by one batch
script, and ``make layout`` writes it to ``build/layout/tia.gds``. Magic leaves the
EXTBlock marker off rppd and rhigh and the nSD marker off rhigh, so a short KLayout
step adds both over each resistor's pSD before the GDS is used. Every device of the
schematic is placed with the schematic's size, and the wiring is drawn as explicit
rectangles.

The two halves are mirror images about a vertical axis, the main half on the left and
the dummy on the right. Each half runs from its input at the outer edge to its output
stage at the axis, and its fast nets (input, drain, regulated gate, follower gate and
booster cascode source) stay within its own devices and a local channel right above
them. The bias and loop nets run in a second channel under the device row, so the
fast nets never share a channel with them. The cell is built in the rows listed in
the table below, from top to bottom.

.. table:: Rows of the TIA cell

   ================ ==========================================================
   row              contents
   ================ ==========================================================
   upper            coupling capacitors over the drain's devices, each over a
                    second metal shield, the cancelling capacitors (main half),
                    the junction replica and output filter resistor (dummy
                    half), sink and booster resistors
   local channel    one fourth metal track for each net of the halves, the
                    first row level with the top of the device row
   device row       degeneration resistor (main half only), sink, booster,
                    cascode, common-gate device, clamp, load, OTA feed, near
                    gate resistor, follower and follower source, from the
                    outer edge to the axis
   shared channel   bias and loop nets, supplies, the gate resistors' taps and
                    ``outn``
   loop row         bias devices and the sink loop's OTA and mirrors
   bottom           loop capacitor (5 pF) under the main half, output filter
                    capacitor (4 pF) under the dummy, the two 752 um gate
                    resistors and the bias dividers between them, with the
                    three bias filter capacitors over the resistors' lower ends
   ================ ==========================================================

The drains and follower gates are quiet nets. Their tracks take the two rows of the
local channel next to the device tops, and the row beside them is left empty over
their length. The drain of each half reaches the channel only at the load's upper
end, the coupling capacitor's top plate pad and the OTA feed. The common-gate device
and the clamp join the load on a second metal strap, so no stub of the regulated gate
crosses the drain track. Each coupling capacitor ends over its follower's gate, with
its top plate pad on the outer side over the common-gate drain and its bottom plate
pin on the inner side. The drain tracks are 3.6 um long and the follower gate tracks
4.5 um.

The load, the OTA feed and the near gate resistor of each half stand in one n-well
with the follower, tied to the half's output (``outp`` or ``outdummy``) by the
follower's guard ring, so that all three resistors take their body terminal from the
output as the schematic has it. The coupling capacitor's bottom plate carries the
follower gate. A second metal shield under it, tied to the output, takes the plate's
field off the substrate. A well under the plate would do the same in the extraction,
but load the output with its junction capacitance, which the extraction leaves out.

The ports are labelled on their fourth metal tracks in the top cell, as the table
below lists. The substrate has one tie, vss, through the NMOS guard rings.

.. table:: Ports

   ========== ======== =================================================
   port       metal    place
   ========== ======== =================================================
   in         Metal4   left end of its track in the local channel
   in_dummy   Metal4   right end of its track in the local channel
   cancel_a   Metal4   left end of its track in the local channel
   cancel_b   Metal4   right end of its track in the local channel
   outp       Metal4   left end of its track in the local channel
   outn       Metal4   right end of its track in the shared channel
   vdd        Metal4   left end of its track in the shared channel
   vss        Metal4   left end of its track in the shared channel
   ibias      Metal4   right end of its track in the shared channel
   ========== ======== =================================================

2 Devices
=========

Every device of the schematic is drawn with its own size. The clamp has one finger,
so its source (``drainmain`` or ``draindummy``) is drawn on the generator's drain
side, next to the local channel, and LVS exchanges the two as usual. The side of the
cancelling capacitors is a variable at the top of the script, because their value may
still move by about 10%.

Transistors with an even number of fingers have their drains on the inner diffusion
columns and their sources on the outer ones, as the kit's model assumes for the
schematic. Some devices are drawn as several parts, which LVS merges again, as the
table below lists.

.. table:: Devices drawn in parts

   ======================================= ====================================================
   device                                  drawn as
   ======================================= ====================================================
   transistors with ``ng``                 one generator device with ``ng`` fingers, strapped
                                           on second metal
   20-unit mirrors (``m=20``)              a stack of four five-finger copies
   ``xrgate*`` (752 um)                    16 segments of 47 um in series, joined on first
                                           metal, so that both ends are at the top
   ``xrgatenear*`` (50 um)                 4 segments of 12.5 um
   ``xrota*`` (31 um)                      4 segments of 7.75 um
   bias dividers and ``xrpfilter``         2 or 4 segments each
   ``xcloop`` (58 um)                      four MIMs of 29 um in two columns of two, each
                                           column joined by the generator
   ``xcfilter`` (51.6 um)                  four MIMs of 25.8 um, drawn the same way
   ======================================= ====================================================

LVS does not compare the body terminal of a resistor, so it was read from the
extracted netlist of the run named in section 4. All nine segments of ``xrloadmain``,
``xrotamain`` and ``xrgatenearmain`` have ``outp`` as their body terminal, the nine of
the dummy half's three have ``outdummy``, and the other 52 resistor segments have
``vss``.

3 Symmetry and wiring capacitance
=================================

The extracted wiring capacitance of the fast nets of both halves is given in the
table below. The figures are from the extracted layout, in the netlist of the run of
``signoff run signoff/tia.toml`` on commit 4a5dda4 of this layout, which Magic
extracts with capacitance only. Each total is the sum of the node's capacitance to vss
and its coupling to other nets. The schematic carries no wire estimate for any of
these nets, so the whole of each figure is added by the layout.

.. table:: Extracted wiring capacitance (fF)

   ============== ====== ====== ==============================================
   node           total  to vss largest coupling
   ============== ====== ====== ==============================================
   in             18.94  9.12   sinkmain 2.45, boostmain 2.15, drainmain 1.87
   in_dummy       18.29  12.42  draindummy 1.87, boostdummy 1.72
   drainmain      9.67   4.20   in 1.87, followmain 1.55, regmain 0.66
   draindummy     9.78   4.10   in_dummy 1.87, followdummy 1.54, outdummy 0.86
   regmain        10.15  3.89   boostmain 3.64, in 0.98, drainmain 0.66
   regdummy       11.05  3.55   boostdummy 3.63, outdummy 1.22, in_dummy 0.98
   followmain     12.73  2.82   outp 8.26, drainmain 1.55
   followdummy    12.80  2.74   outdummy 8.41, draindummy 1.54
   boostmain      19.04  10.93  regmain 3.64, in 2.15, cancel_b 0.81
   boostdummy     16.21  9.70   regdummy 3.63, in_dummy 1.72
   ============== ====== ====== ==============================================

The two inputs differ by 0.65 fF, under 0.2% of the 350 fF of pad, ESD and junction
at each. The main input couples 4 fF to the sink loop's nets, which the dummy does
not have, and the dummy has 3.3 fF more to vss. The drains of the two halves agree
within 0.11 fF and the follower gates within 0.07 fF. The regulated gates differ by
0.9 fF, because the dummy's couples 1.22 fF to its output. The main booster node
also carries the cancelling capacitors, 2.8 fF more than the dummy's. Most of each
follower gate's capacitance is the coupling capacitor's bottom plate to the shield,
which moves with the output.

4 Area and checks
=================

The cell measures 218.4 um by 135.1 um, and ``tia.area_um2`` is 29,506 um². The run
of ``signoff run signoff/tia.toml`` on commit 4a5dda4 of this layout gave the results
in the table below.

.. table:: Checks of the drawn TIA

   ========== =======================================================================
   check      result
   ========== =======================================================================
   drc        no violation in the kit's KLayout deck (antenna and density rules not run)
   lvs        the extracted layout matches ``spice/tia.sp`` uniquely, 64 devices and
              32 nets
   pex        netlist written, 929.7 fF of wiring capacitance in all
   faults     the planted layout fault (the bulk pads' first vias left out) fails lvs
   ========== =======================================================================

5 Bandwidth
===========

The project row ``tia.bandwidth_ghz`` is the -3 dB bandwidth of ``outp - outn``
against its value at 100 MHz. A current source at the PRBS mean (12.2 uA) drives a
pad that carries the 150 fF junction, behind the rxpad, so 350 fF and the wiring sit
at ``in``. The TIA drives the CTLE at code 4, loaded by about one LA stage. The limit
is at least 1.0 GHz at every corner.

The table below gives the schematic (``signoff sim signoff/tia.toml tia --schematic``
at each corner) and the extracted layout, from the run of ``signoff run
signoff/tia.toml`` on commit 4a5dda4 of this layout.

.. table:: TIA bandwidth and transimpedance

   ======= ================== ================== ==================== ====================
   corner  schematic (GHz)    extracted (GHz)    schematic (kOhm)     extracted (kOhm)
   ======= ================== ================== ==================== ====================
   tt      1.481              1.297              2.490                2.489
   ss      1.136              1.001              2.629                2.624
   ff      1.831              1.592              2.267                2.272
   ======= ================== ================== ==================== ====================

The row is met at every corner on the extracted layout, at ss with 1.3 MHz to spare.

The n-well of each half's load, OTA feed, near gate resistor and follower measures
310.5 um² with a perimeter of 72.4 um. Its junction capacitance to the substrate sits
at the output and is in neither the schematic nor Magic's extraction. A rerun of the ss deck of that run
with 10 fF more at each of ``outp`` and ``outdummy`` gave 0.989 GHz, and with 25 fF
0.972 GHz, so the margin at ss does not cover the well.

.. figure:: tia_layout.png

   TIA layout from ``make layout-plot``, in the kit's KLayout layer colours. The main
   half is on the left, the dummy on the right.

6 Netlist of the lane benches
=============================

Every bench of the lane's configuration simulates the drawn TIA, as ``extracted`` in
``signoff/rufrx.toml`` names it. ``make extracted`` takes Magic's netlist from
``signoff extract`` and drops the capacitors under 0.05 fF with
``python3 -m rufrx.parasitics``, which writes ``build/layout/tia_lane.spice``. On this
layout that drops 385 capacitors of 788, 6.1 fF of 929.7 fF. The TIA's own
configuration simulates Magic's netlist whole, and the devices keep their extracted
fingers.
