=====================================
TIA crossed corners, attempt 1
=====================================

1 Change
========

Two changes to the TIA were made together. The sink resistor of each half is a
single rppd (w 1u, l 8.56u, 2.5 kOhm at ss), in place of the rppd and rhigh pair,
and its foot is no longer ground but a node held by a servo. A PMOS pair with a
resistor tail compares the dummy input with a tap of an rhigh divider between the
supply and the dummy foot, and drives two 192u NMOS foot devices (one a half).
While the input level is below 0.34 vdd the servo output sits at a PMOS clamp,
the foot devices are switches in triode and the feet are 2 to 6 mV above ground.
Above it the feet rise by about 1.5 times the excess, so the load drop falls as
the input level rises. The main foot carries 2.4 pF.

The follower gate level, 0.18 vdd from an rhigh divider, is replaced by a
diode-connected replica PMOS (w 1u, l 0.13u) above an rppd divider, so the
level is 0.44 of (vdd less the replica's source-gate voltage). The output then
follows the follower's own threshold.

The change adds 11 devices and 3 capacitors (2.4, 0.6 pF and the existing level
capacitor) and removes two rhigh sinks.

2 Figures
=========

Every figure below is from the schematic, on the work tree of branch tia at
9090e35 with the change, run with ``tclsh bench/sim.tcl bench/tia_tb.sp CORNER
FOLDER``, ``tclsh bench/sim.tcl bench/tia_bw.sp ss FOLDER``, ``tclsh
bench/noise.tcl -corner C -dir FOLDER`` and ``tclsh bench/oppoint.tcl -corner C
-dir FOLDER``. The figures before come from the same commands on 9090e35
unchanged.

The table below gives the TIA bench's figures before and after.

.. table:: TIA bench, before and after

   ========== =============== =============== =============== ================= ===============
   corner     cg_margin_v     icg_mean_ua     icg_min_ua      outp_v            bw_ghz
   ========== =============== =============== =============== ================= ===============
   tt         0.156 / 0.149   169.0 / 171.1   72.1 / 74.3     0.831 / 0.852     1.504 / 1.501
   ss         0.084 / 0.086   153.2 / 152.6   58.2 / 57.6     0.856 / 0.857     1.160 / 1.161
   ff         0.221 / 0.233   192.4 / 188.2   94.3 / 90.0     0.804 / 0.848     1.853 / 1.853
   ss_cold    0.087 / 0.085   150.2 / 150.8   55.3 / 55.2     0.889 / 0.876     1.230 / 1.220
   ff_hot_low 0.143 / 0.230   185.4 / 155.3   88.7 / 58.1     0.732 / 0.772     1.496 / 1.504
   ss_bcs     -0.033 / 0.072  222.7 / 186.0   129.6 / 91.2    0.856 / 0.849     1.003 / 1.243
   ff_wcs     0.327 / 0.255   131.9 / 152.9   33.6 / 54.8     0.804 / 0.857     1.674 / 1.668
   ========== =============== =============== =============== ================= ===============

The booster load drop (``boost_load_v``) moves from 0.167 to 0.189 V at ss_bcs
and from 0.111 to 0.110 V at ss_cold, both still short of the 0.2 V budget. The
input excursion stays at most 36 mV.

The table below gives the locked figures and the lane's headroom.

.. table:: Noise, bandwidth and headroom, before and after

   ============================= ======== ======== ======== =============================
   figure                        corner   before   after    limit
   ============================= ======== ======== ======== =============================
   ``input_noise_na``            ss       474.08   474.05   must not rise, 450 extracted
   ``input_noise_na``            tt       440.4    442.5    at most 450
   ``input_noise_na``            ff       391.3    394.2    at most 450
   ``bandwidth_ghz`` (tia_bw)    ss       1.1526   1.1542   must not fall
   ``tia_in_headroom_mv``        ss       54.1     53.1     at least 50
   ``tia_in_headroom_mv``        ss_bcs   -32.6    60.8     at least 50
   ``tia_in_headroom_mv``        ss_cold  not run  80.0     at least 50
   ``tia_in_headroom_mv``        ff_wcs   not run  169.0    at least 50
   ``least_headroom_mv``         ss       30.5     30.5     at least 50 (bias block)
   ``least_headroom_mv``         ss_bcs   -32.6    -2.9     at least 50 (bias block)
   ============================= ======== ======== ======== =============================

The TIA's own headroom is met at every corner run. With the TIA out of the way,
the lane's least headroom at ss_bcs is set by the bias block's tracking OTA
(``xmotaout``, -2.9 mV), and at ss by ``xmotasense`` (30.5 mV) both before and
after. Those devices are outside the TIA.

The foot devices are named as switches (``xs``), so the operating-point bench
does not count their saturation margin, because they work as resistors in triode
at every locked corner. Named as amplifying devices they show -189 mV at ss_bcs.
The servo's own devices keep at least 176 mV of margin in the four operating-point
runs above, and the input device 85 mV at ff_hot_low in a TIA-bench run of the same
servo with an 8.66u sink (the lane's operating point was not run there).

3 Verdict
=========

Kept. Every aim is met on the schematic: the common-gate margin is 85 mV at
ss_cold and 72 mV at ss_bcs, ``icg_min_ua`` is 54.8 at ff_wcs and the output is
0.772 V at ff_hot_low. The noise at ss is 0.03 nArms lower and the bandwidth
1.6 MHz higher, a margin that is within the resolution of a sink length step
(8.50u gave 473.79 nArms but 1.1518 GHz, 8.58u gave 1.1549 GHz but 474.13
nArms), so the extraction must be run again before the change is relied on.
The noise at tt and ff rises by 2 and 3 nArms, below the 450 nArms row. The
crossings' noise was not run.

The layout needs the two sink resistors redrawn as rppd of l 8.56u, two 192u
foot switches, a 40u by 40u and a 20u by 20u MIM capacitor, the servo's five
small devices and three rhigh resistors (109u, 56u and 12u at w 0.5u), and the
level divider redrawn as a replica PMOS and two rppd of w 0.5u. Because the
change adds a capacitor of 2.4 pF and devices beside the input node, the
extracted noise and bandwidth at ss must be checked against their rows again.

4 Extracted layout
==================

The change was drawn into the TIA layout with the schematic's sizes. Each sink
resistor stands where the rppd and rhigh pair stood, with its lower end on the
input and its foot at the top, and the foot runs to the shared channel. The two
foot switches stand at the left end of the loop row, over the foot capacitor,
which is drawn as a column of two MIMs of 28.285 um left of the loop capacitor
(1600 um² in all, since the generator stops at 30 um a side). The servo and the
level replica stand at the right end of the loop row, under the dummy's input,
and the servo's input gate reaches the dummy input's track on fifth metal. The
foot and level resistors join the bias dividers in the bottom row, and the servo
capacitor joins the bias filter capacitors. The servo clamp (a 0.15 um finger)
is drawn bare like the OTA mirror diodes, with its n-well tied to vdd through an
n-tap of its own. No size of the schematic was changed for the layout.

The run of ``signoff run signoff/tia.toml -j 2`` on the layout of commit 0b6679f
gave the results in the table below.

.. table:: Checks of the drawn TIA with the change

   ============== ===========================================================
   check          result
   ============== ===========================================================
   drc            no violation in the kit's KLayout deck
   lvs            68 devices and 9 ports match
   faults         the planted layout fault (bulk via) fails lvs
   wiring         1173.0 fF (925.0 fF before)
   area           39,213 um², 289.2 um by 135.6 um (30,073 um² before)
   SIGNOFF        PASS
   ============== ===========================================================

The bandwidth and the noise on the extracted layout are given in the table
below. The bandwidth is ``tia.bandwidth_ghz`` from the same run. The noise is
``input_noise_na`` of ``tclsh bench/noise.tcl -corner C -dir FOLDER -tia
build/layout/tia_lane.spice`` on the netlist of ``make extracted``. The noise
bench of this branch has no ``-tia`` option yet, so it was run from a copy of the
tree whose noise bench differs only by that option, as on the main line. The
figures before are the same commands on the layout and schematic of 9090e35.

.. table:: Extracted bandwidth and noise, before and after

   ======= ================ ================ ================= =================
   corner  bandwidth before bandwidth after  noise before      noise after
           (GHz)            (GHz)            (nArms)           (nArms)
   ======= ================ ================ ================= =================
   tt      1.284            1.283            not run           417.8
   ss      1.004            1.007            442.92            442.96
   ff      1.555            1.556            372.94            failed
   ======= ================ ================ ================= =================

The bandwidth row is met at every corner, by 7 MHz at ss, which is 3 MHz more
than before. The noise row is met at tt and ss. The noise at ss is 0.05 nArms
higher than before, because the transimpedance at 100 MHz is 0.09% lower (2.7544
against 2.7568 kOhm), while the output noise is lower. That cost was not traced
to a net. The largest new wiring on a signal net is on the dummy input (31.05 fF
against 21.34 fF, 6.31 fF of it to vdd), from the servo's input gate and its
stub, but the ss run again with that 6.31 fF taken out of the netlist gave
442.963 nArms, so it is not there. The main input has 19.24 fF of wiring
against 20.20 fF before.

The ff noise run failed, with ngspice reporting a singular matrix at the middle
node of the dummy's OTA feed resistor in the second aggressor lane's TIA
(``xaggressor_b``), so no ff figure exists for the change. The layout before the
change gave 372.94 nArms at ff on the same bench. The cause was not found.

The cell is 9,140 um² larger than before. The foot capacitor, the foot switches
and the servo each stand outside the former outline, and the bias dividers in
the bottom row spread out under the servo's stubs, which pushes the output
filter capacitor right.

After the change was merged with the tracking bias, the LA's loop and the CTLE's
second common-mode level (work tree of 3e8e25d), the same noise bench on the
extracted layout ran at every locked corner and gave 417.7, 443.0 and 375.9 nArms at
tt, ss and ff. The singular matrix at ff was not met there, so it belonged to the
branch's older bias and LA, where the failed run was made.
