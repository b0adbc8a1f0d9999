==============================================
CTLE noise share, second cut, attempt 2
==============================================

The budget is that of attempt 1 (architecture, section 11): at most 130 nArms at ss
and code 4, at most 1.2 pJ/bit at tt, and 11 dB at code 7 at every corner and
crossing.

Change: one current source under split degeneration. Rdeg was split into two halves
(``xrdegp``, ``xrdegn``) with a shared node between them, and the two trim devices
were replaced by one device on that node, 13 to 26 times its diode. A source on the shared
node puts its noise into both sides alike, so it cancels in the output. Its DC
current flows through a half of Rdeg, and the drop takes the shared node below the
sources. The tails stayed on the sources.

Runs as in attempt 1 (``bench/ctle_ac.sp`` and ``bench/noise_split.tcl`` at ss, on
the circuits of a1defe8 with the sizes changed, the noise bench's trim and
degeneration groups renamed to the new devices). Each row was tuned to unity gain,
code 4 at 5.7 dB and code 7 at 12 dB at ss. The margin is vds - vdsat of the shared
device at ss, from an operating point behind the schematic TIA.

.. table:: One trim device under split degeneration (ss)

   ========================= ====== ======= ======= ======= ===== ==================
   design                    code 7 trim    share   lane    CTLE  margin of the
                             (dB)   (nArms) (nArms) (nArms) (mA)  shared device (mV)
   ========================= ====== ======= ======= ======= ===== ==================
   MOSFET tails, 18 units    11.98  3.1     163.4   432.2   2.014 not run
   MOSFET tails, 12 units    11.95  4.1     154.3   428.9   2.032 not run
   resistor and MOSFET tails 12.01  1.8     141.8   423.1   2.010 -1.2
   ========================= ====== ======= ======= ======= ===== ==================

The trim devices' noise vanished, but the shared node can carry only what the drop
across half of Rdeg allows, and the tails, still on the sources, kept most of the
current. With resistor tails Rdeg grows to several kOhm, and the shared device fell
into its linear region at every corner, -65 mV at ss_cold. A device there is no
longer a current source, and the headroom row counts it. Not kept.
