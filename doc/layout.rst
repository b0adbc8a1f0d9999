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
                    half), the sink resistor and the booster resistor
   local channel    one fourth metal track for each net of the halves, the
                    first row level with the top of the device row
   device row       degeneration resistor (main half only), sink, booster,
                    cascode, common-gate device, clamp, load, OTA feed, near
                    gate resistor, follower and follower source, from the
                    outer edge to the axis
   shared channel   bias and loop nets, supplies, the gate resistors' taps and
                    ``outn``
   loop row         the two sink foot switches at the left end, bias devices,
                    the sink loop's OTA and mirrors, and the foot servo and
                    level replica at the right end, under the dummy input
   bottom           foot capacitor (2.4 pF, two MIMs in a column) and loop
                    capacitor (5 pF) under the main half, output filter
                    capacitor (4 pF) under the dummy, the two 767 um gate
                    resistors and the bias, foot and level dividers between
                    them, with the bias and servo filter capacitors over the
                    resistors' lower ends
   ================ ==========================================================

The drains and follower gates are quiet nets. Their tracks take the two rows of the
local channel next to the device tops, and the row beside them is left empty over
their length. The drain of each half reaches the channel only at the load's upper
end, the coupling capacitor's top plate pad and the OTA feed. The common-gate device
and the clamp join the load on a second metal strap, so no stub of the regulated gate
crosses the drain track. Each coupling capacitor ends over its follower's gate, with
its top plate pad on the outer side over the common-gate drain and its bottom plate
pin on the inner side. The upper row stands as low above the local channel as those
pads allow. The drain tracks are 3.6 um long and the follower gate tracks 4.5 um.

Every resistor lies on the substrate and takes vss as its body terminal. The only
n-well on a signal net is the follower's own, which the generator draws around the
device and its guard ring and which is tied to the half's output (``outp`` or
``outdummy``) through that ring. The coupling capacitor's bottom plate carries the
follower gate. A second metal shield under it, tied to the output, takes the plate's
field off the substrate and reaches 3 um past the capacitor at the sides and top and
2.5 um at the bottom. A well under the plate would do the same in the extraction, but
load the output with its junction capacitance, which the extraction leaves out.

The ports are labelled on their fourth metal tracks in the top cell, as the table
below lists. The substrate has one tie, vss, through the NMOS guard rings and the
taps of the two bare devices of section 2.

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
cancelling capacitors (1.75 um) is a variable at the top of the script. Magic's
generator stops at 2 um, so the kit's own minimum side of 1.14 um is passed to it.

The OTA mirror diode and its copy have 0.15 um fingers, too narrow for a via beside
a gate bar or inside a guard ring. They are drawn without a ring and with the gate bar
at the top only. Each diffusion column takes its via below its contact, and a
substrate tap under the end of the source strap ties the body to vss, as the source.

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
   ``xrgate*`` (767 um)                    16 segments of 47.94 um in series, joined on
                                           first metal, so that both ends are at the top
   ``xrgatenear*`` (35 um)                 4 segments of 8.75 um
   ``xrota*`` (31 um)                      4 segments of 7.75 um
   bias dividers and ``xrpfilter``         2 or 4 segments each
   ``xcloop`` (58 um)                      four MIMs of 29 um in two columns of two, each
                                           column joined by the generator
   ``xcfilter`` (51.6 um)                  four MIMs of 25.8 um, drawn the same way
   ======================================= ====================================================

LVS does not compare the body terminal of a resistor, so it was read from the
extracted netlist of the run named in section 4. All 70 resistor segments have
``vss`` as their body terminal, as the schematic has it.

3 Symmetry and wiring capacitance
=================================

The extracted wiring capacitance of the fast nets of both halves is given in the
table below. The figures are from the extracted layout, in the netlist of the run of
``signoff run signoff/tia.toml`` on commit 3a7ef40 of this layout (load resistors
0.45 um longer than now), which Magic extracts with capacitance only. Each total is the sum of the node's capacitance to vss
and its coupling to other nets. The schematic carries no wire estimate for any of
these nets, so the whole of each figure is added by the layout.

.. table:: Extracted wiring capacitance (fF)

   ============== ====== ====== ==============================================
   node           total  to vss largest coupling
   ============== ====== ====== ==============================================
   in             20.20  11.78  boostmain 3.01, drainmain 1.87, sinkmain 1.23
   in_dummy       21.34  15.17  boostdummy 2.33, draindummy 1.87, regdummy 1.13
   drainmain      9.70   3.80   in 1.87, followmain 1.55, outp 1.18
   draindummy     9.82   3.72   in_dummy 1.87, followdummy 1.55, outdummy 1.38
   regmain        12.52  4.07   boostmain 5.45, in 1.14, casc 0.73
   regdummy       13.52  3.69   boostdummy 5.44, outdummy 1.37, in_dummy 1.13
   followmain     13.07  2.54   outp 8.87, drainmain 1.55
   followdummy    13.15  2.48   outdummy 9.02, draindummy 1.55
   boostmain      25.62  14.66  regmain 5.45, in 3.01, casc 0.93, cancel_b 0.78
   boostdummy     22.54  13.43  regdummy 5.44, in_dummy 2.33, casc 0.93
   ============== ====== ====== ==============================================

The table comes from the layout before the sink's servoed foot was drawn. On the
layout of 0b6679f the main input carries 19.24 fF of wiring and the dummy input
31.05 fF, 6.31 fF of it to vdd, from the servo's input gate and its stub on fifth
metal. Taking those 6.31 fF out of the netlist moved the noise at ss by less than
0.01 nArms.

The two inputs differ by 1.14 fF, about 0.3% of the 350 fF of pad, ESD and junction
at each. The main input couples 1.23 fF to the sink loop's degeneration node, which
the dummy does not have, and the dummy has 3.4 fF more to vss. The drains of the two
halves agree within 0.12 fF and the follower gates within 0.08 fF. The regulated gates
differ by 1.0 fF, because the dummy's couples 1.37 fF to its output. The main booster
node also carries the cancelling capacitors, 3.1 fF more than the dummy's. Most of
each follower gate's capacitance is the coupling capacitor's bottom plate to the
shield, which moves with the output. Of the 3.8 fF from each drain to vss, about
2.2 fF is Magic's fringe of the coupling capacitor's top plate, which the shield takes
only in part, and of the 2.5 fF from each follower gate to vss, about 1.7 fF is the
bottom plate's.

4 Area and checks
=================

The cell measures 289.2 um by 135.6 um at commit 0b6679f, whose ``tia.area_um2`` is
39,213 um² with 1173.0 fF of wiring, against 30,073 um² and 925.0 fF before the sink's
servoed foot and the follower level's replica were drawn (CI runs of d51fed2 and
ab723ba). The foot capacitor, the foot switches and the servo stand outside the former
outline, and the dividers in the bottom row spread out under the servo's stubs. The run
of ``signoff run signoff/tia.toml -j 2`` on commit 8f4d1d7 gave the results in the table
below. The run of ``signoff run signoff/tia.toml -j 1`` on commit 17ce171, whose follower
level divider is drawn 30.0 and 22.0 um long, gave the same results, area and wiring.

.. table:: Checks of the drawn TIA

   ========== =======================================================================
   check      result
   ========== =======================================================================
   drc        no violation in the kit's KLayout deck (antenna and density rules not run)
   lvs        the extracted layout matches ``spice/tia.sp``, 68 devices and 9 ports
   pex        netlist written, 1173.0 fF of wiring capacitance in all
   faults     the planted layout fault (the first via of every guard ring's bulk pad
              left out) fails lvs
   ========== =======================================================================

Each follower's n-well, the generator's own around the device and its guard ring,
measures 3.98 um by 7.10 um, 28.26 um² with a perimeter of 22.16 um, in each half.
Its junction capacitance to the substrate sits at the output and is in neither the
schematic nor Magic's extraction. No extraction of this layout includes it.

5 Bandwidth
===========

The project row ``tia.bandwidth_ghz`` is the -3 dB bandwidth of ``outp - outn``
against its value at 100 MHz. A current source at the PRBS mean (12.2 uA) drives a
pad that carries the 150 fF junction, behind the rxpad, so 350 fF and the wiring sit
at ``in``. The TIA drives the CTLE at code 4, loaded by about one LA stage. The limit
is at least 1.0 GHz at every corner.

The table below gives the schematic (``signoff sim signoff/tia.toml tia --schematic``
at each corner, on commit 4a6ea1e) and the extracted layout, from the run of
``signoff run signoff/tia.toml`` on the same circuit and layout (a work tree of
4a6ea1e, 2026-12-22).

.. table:: TIA bandwidth and transimpedance

   ======= ================== ================== ==================== ====================
   corner  schematic (GHz)    extracted (GHz)    schematic (kOhm)     extracted (kOhm)
   ======= ================== ================== ==================== ====================
   tt      1.490              1.284              2.363                2.361
   ss      1.153              1.004              2.507                2.500
   ff      1.826              1.555              2.145                2.152
   ======= ================== ================== ==================== ====================

The row is met at every corner on the extracted layout, by 4 MHz at ss. The run on
commit 17ce171 of section 4 gave 1.283, 1.007 and 1.556 GHz at tt, ss and ff. The wiring
takes 13% off the schematic's bandwidth at ss, most of it at the drain and follower
gate. The layout of commit 3a7ef40, with a load 4% higher, gave 0.963 GHz at ss; the
attempts at the row are recorded as TIA bandwidth, attempts 5 to 8.

The followers' n-well junction is not in these figures. A rerun of the ss deck of the
run on 3a7ef40 with 10 fF more at each of ``outp`` and ``outdummy`` lowered its
bandwidth from 0.963 to 0.950 GHz, and with 25 fF to 0.931 GHz. The kit's model of the
n-well junction to the substrate (70 aF/um² and 471 aF/um at zero bias) gives about
9 fF for each follower's well at the output's level. That would take an estimated
1.2% off, which puts the ss figure just under the row.

.. figure:: tia_layout.png

   TIA layout from ``make layout-plot``, in the kit's KLayout layer colours. The main
   half is on the left, the dummy on the right.

6 Netlist of the lane benches
=============================

Every bench of the lane's configuration simulates the drawn TIA, as ``extracted`` in
``signoff/rufrx.toml`` names it. ``make extracted`` takes Magic's netlist from
``signoff extract`` and drops the capacitors under 0.05 fF with
``python3 -m rufrx.parasitics``, which writes ``build/layout/tia_lane.spice``. On the
layout of 0b6679f that drops 442 capacitors, 6.87 fF of 1173.0 fF (396 of 782, 6.0 fF of
925.8 fF before the sink's foot was drawn). The TIA's own
configuration simulates Magic's netlist whole, and the devices keep their extracted
fingers.
