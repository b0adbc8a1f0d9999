========================
TIA margin, attempt 7
========================

The aim is the TIA's bandwidth at ss, 1.007 GHz on the extracted layout of feb43be
against the row's 1.0 GHz, aimed at 1.05 GHz at no more noise than 443.0 nArms. The
booster's cascode source moves with the input (-1.23 times it at 100 MHz at ss), which
multiplies the booster's gate-drain capacitance at the input. A wider cascode has
more transconductance for the same current and moves less.

Change: both booster cascodes (``xmcascmain`` and ``xmcascdummy``) 90 um wide in 15
fingers in place of 36 um in 6, in the schematic and the layout (commit f997d42).
Widths of 54, 72, 120 and 150 um were extracted on the same tree.

Runs: ``make extracted``, then ``tclsh bench/noise.tcl``, ``bench/noise_split.tcl``,
``bench/oppoint.tcl``, ``bench/lane.tcl`` and ``bench/xtalk.tcl`` with ``-tia
build/layout/tia_lane.spice``, ``signoff run signoff/tia.toml -j 1`` (SIGNOFF PASS,
40,047 um², 1206.2 fF of wiring), and the bandwidth deck on Magic's netlist at tt and
ss for the group delay of ``outp - outn``. The table below compares the extracted
layouts of feb43be and f997d42.

.. table:: Booster cascode width, extracted layout

   ========================================== ============== ==============
   figure                                     36 um          90 um
   ========================================== ============== ==============
   bandwidth at ss (GHz)                      1.007          1.022
   bandwidth at tt, ff (GHz)                  not run        1.318, 1.627
   noise at ss (nArms)                        441.7          438.5
   TIA's share of the noise at ss (nArms)     396.4          393.2
   noise at tt, ff (nArms)                    not run        423.9, 386.2
   group delay spread to 1.25 GHz, tt (ps)    42             68
   group delay spread to 1.25 GHz, ss (ps)    42             74
   least headroom at ss (mV)                  61.8           61.8
   crosstalk closure at ss (%)                not run        7.75
   lane at tt (mVppd, UI)                     429.2, 0.859   428.4, 0.828
   lane at ss (mVppd, UI)                     296.1, 0.781   279.7, 0.750
   lane at ff (mVppd, UI)                     569.6, 0.875   490.4, 0.922
   ========================================== ============== ==============

The group delay spread is the range of the group delay of ``outp - outn`` from 0.2 to
1.25 GHz, from ``tclsh bench/sim.tcl`` on ``bench/tia_bw.sp`` with its TIA include
pointed at ``build/layout/tia_lane.spice``. The lane at tt with the cascodes alone, on the level of
a1defe8, gave 426.9 mVppd and 0.828 UI, so the width is lost to the cascodes. Every
lane gave 0 errors, at CTLE code 5 but for code 6 at ff with the 36 um cascodes. The spread grows with the width, to 53 ps at 54 um
and 62 ps at 72 um at ss, where those layouts gave 1.019 and 1.025 GHz. At 120 um the
band narrows to 1.016 GHz and at 150 um to 0.999 GHz.

Not kept. The band at ss widens by 15 MHz and the noise at ss falls by 3.2 nArms, but
the wider band comes with a steeper roll-off and more group delay spread, not with a
flatter response. The lane's eye loses 0.031 UI of width at tt and ss, the noise rises
at tt and ff, and the narrower eye would also narrow the model's long-run eye, whose width
row at ss is open.
