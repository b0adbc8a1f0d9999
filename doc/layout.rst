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

The cell is built in three rows around a routing channel. Each net has one fourth
metal track in the channel, running between its outermost connections. Devices below
the channel reach their tracks on third metal, and devices above and below the rows
reach them on fifth metal. The drains and follower gates are quiet nets. Their tracks
take the row next to the device row, and the rows on either side of them are left
empty over their length, so that no other track runs alongside. The rows are listed
in the table below, from top to bottom.

.. table:: Rows of the TIA cell

   ================ ==========================================================
   row              contents
   ================ ==========================================================
   upper            coupling capacitors over their drains and followers, gate
                    resistors (725 um and 77 um rhigh), load, booster and sink
                    resistors, the output filter resistor, bias dividers and the
                    junction replica
   channel          one fourth metal track a net, 13 rows at 0.8 um pitch
   device           transistors in guard rings, the degeneration resistor and
                    the OTA gate resistors
   lower            loop capacitor (5 pF), output filter capacitor (4 pF) and the
                    three bias filter capacitors
   ================ ==========================================================

The main half runs from its input at the left edge inwards. The bias block and the
sink loop's mirrors sit in the middle, and the dummy half is the mirror image of the
main half on the right. Each load resistor stands over its common-gate device, with
its drain end above the device's drain connection, and the coupling capacitor follows
next to it, over the clamp, the OTA gate resistor and the follower. The follower gate
resistors sit in the upper row, inwards of the coupling capacitors and away from both
inputs. The drain tracks are 12.9 um long and the follower gate tracks 8.1 um.

The ports are labelled on their fourth metal tracks in the top cell, as the table
below lists. The substrate has one tie, vss, through the NMOS guard rings.

.. table:: Ports

   ========== ======== ===============================
   port       metal    place
   ========== ======== ===============================
   in         Metal4   left end of its track
   in_dummy   Metal4   right end of its track
   outp       Metal4   left end of its track
   outn       Metal4   right end of its track
   vdd        Metal4   left end of its track
   vss        Metal4   left end of its track
   ibias      Metal4   right end of its track
   ========== ======== ===============================

2 Devices
=========

Every device of the schematic is drawn with its own size. Two changes to the
schematic came with the layout. The coupling capacitors were halved to 0.5 pF, which
halves their plate capacitance on the drains and costs 1.2% of transimpedance at ss
(schematic) in the divider with the follower gate. With the 2.6 MOhm gate resistor the high-pass
corner is 122 kHz, and a run of seven equal bits droops by 0.2%. The OTA gates of
the sink loop are fed from the drains through 100 kOhm rhigh resistors, because the
loop crosses over below 100 kHz and the gates would otherwise load the drains. The
estimated wire loads at ``in``, ``in_dummy`` and both drains are not in the schematic,
because extraction gives them.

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
   20-unit mirrors (``m=20``)              two stacks of two five-finger copies
   rhigh over 30 um                        straight segments of nearly equal length in series,
                                           joined on first metal (four of 7.75 um for the
                                           OTA gate resistors in the device row)
   ``xcloop`` (58 um) and ``xcfilter``     four MIMs of 29 um and 25.8 um in parallel, the
   (51.6 um)                               generator's largest side being 30 um
   ======================================= ====================================================

3 Symmetry and wiring capacitance
=================================

The extracted wiring capacitance of the nodes that set the bandwidth and of both
inputs is given in the table below. The figures come from the netlist of the run of
``signoff run signoff/tia.toml`` on this layout, which Magic extracts with capacitance
only. Each figure is the sum of the node's capacitance to vss and its coupling to other
nets.

.. table:: Extracted wiring capacitance (fF)

   ============== ====== ====== =========================================
   node           total  to vss  largest coupling
   ============== ====== ====== =========================================
   in             23.0   12.0   sinkmain 4.0, sinkgate 2.5
   in_dummy       21.9   16.2   draindummy 1.9, boostdummy 1.8
   drainmain      14.1   7.4    in 1.9, followmain 1.6
   draindummy     14.2   7.6    in_dummy 1.9, followdummy 1.6
   followmain     12.2   5.9    outp 2.7, drainmain 1.6
   followdummy    12.3   6.0    outdummy 2.8, draindummy 1.6
   ============== ====== ====== =========================================

The two inputs differ by 1.1 fF, under 1% of the 350 fF of pad, ESD and junction at
each. The main input couples 6.5 fF to the nets of the sink loop, which the dummy does
not have, and the dummy has 4 fF more to vss. The drains and follower gates of both
halves agree within 0.1 fF. The drain and the follower gate of a half carry 23.1 fF
between them, not counting the 1.6 fF across the coupling capacitor. An extraction of
the same layout with the main half's two tracks left out splits this into 8.5 fF on
the coupling capacitor's plates, 6.8 fF in the metal of the common-gate device (2.7),
the clamp (1.6) and the follower (2.5), and 7.8 fF in the tracks, stubs and resistor
ends. The schematic had assumed 5 fF at each input and drain.

4 Area and checks
=================

The cell measures 385.9 um by 93.7 um, and ``tia.area_um2`` is 36,234 um². The run
of ``signoff run signoff/tia.toml`` on this layout gave the results in the table below.

.. table:: Checks of the drawn TIA

   ========== =======================================================================
   check      result
   ========== =======================================================================
   drc        no violation in the kit's KLayout deck (antenna and density rules not run)
   lvs        the extracted layout matches ``spice/tia.sp``, with 28 nets
   pex        netlist written, 1108 fF of wiring capacitance in all
   faults     the planted layout fault (the bulk pads' first vias left out) fails lvs
   ========== =======================================================================

5 Bandwidth
===========

The project row ``tia.bandwidth_ghz`` is the -3 dB bandwidth of ``outp - outn``
against its value at 100 MHz. A current source at the PRBS mean (12.2 uA) drives a
pad that carries the 150 fF junction, behind the rxpad, so 350 fF and the wiring sit
at ``in``. The TIA drives the CTLE at code 4, loaded by about one LA stage. The limit
is at least 1.0 GHz at every corner.

The table below gives the schematic (``signoff sim signoff/tia.toml tia --schematic``,
without the estimated wire loads) and the extracted netlist of the run of
``signoff run signoff/tia.toml`` on this layout.

.. table:: TIA bandwidth and transimpedance

   ======= ================== ================== ==================== ====================
   corner  schematic (GHz)    extracted (GHz)    schematic (kOhm)     extracted (kOhm)
   ======= ================== ================== ==================== ====================
   tt      1.38               1.12               2.46                 2.41
   ss      1.08               0.89               2.60                 2.55
   ff      1.68               1.34               2.24                 2.20
   ======= ================== ================== ==================== ====================

The row is met at tt and ff and missed at ss. The extracted bandwidth at ss rose in
steps, each from a sign-off run of the layout at that stage, as the table below lists.

.. table:: Extracted bandwidth at ss by step

   ================================================================ ==========
   step                                                             ss (GHz)
   ================================================================ ==========
   first drawn layout, 1 pF coupling, OTA gates on the drains        0.74
   OTA gate resistors, inner drains                                  0.82
   coupling capacitors halved to 0.5 pF                              0.86
   rows beside the quiet tracks left empty                           0.88
   load resistors over the common-gate devices                       0.89
   ================================================================ ==========

Every further femtofarad at a drain or follower gate costs about 1.3% of bandwidth
at ss, so the 0.11 GHz still missing there is about 9 fF. That is more than the
tracks and stubs hold, and the rest sits in the coupling capacitor's plates and in
the devices.

.. figure:: tia_layout.png

   TIA layout from ``make layout-plot``, in the kit's KLayout layer colours. The main
   half is on the left, the dummy on the right.

6 Netlist of the lane benches
=============================

Every bench of the lane's configuration simulates the drawn TIA, as ``extracted`` in
``signoff/rufrx.toml`` names it. ``make extracted`` takes Magic's netlist from
``signoff extract`` and drops the capacitors under 0.05 fF with
``python3 -m rufrx.parasitics``, which writes ``build/layout/tia_lane.spice``. On this
layout that drops 403 capacitors of 814, 5.9 fF of 1108 fF. They are couplings
between tracks and resistor segments, and with them the ss lane deck ran 3.6 times
slower than on the schematic. Without them it runs 1.5 times slower, and the
bandwidth of the TIA bench moved from 0.883 to 0.885 GHz at tt (first layout). The
TIA's own configuration simulates Magic's netlist whole. The devices keep their
extracted fingers, because merging them into multi-finger devices moved the
bandwidth by 5%.
