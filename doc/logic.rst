=====================================
rufrx logic and flow (not built yet)
=====================================

1 Function
==========

The logic is synthesisable SystemVerilog, one module a file. The 8:32 gearbox runs on
``clk_div`` at 312.5 MHz and makes the 78.125 MHz word clock. Everything else runs on
the word clock: the bring-up sequencer with its time-outs, the PRBS7 generator and
checker, the register block, the offset calibration and the boost search. None of it
is written yet, and each part stands on the pending list. The rules below are fixed
now, because cases worked through the plan showed that its first description fails.

2 Offset calibration
====================

The calibration counts ones and zeros over 127 words (4064 bits, 32 whole PRBS7
periods), in which error-free data holds exactly 32 more ones than zeros. A trim code
is accepted only when the difference is within 8 of 32, and the binary search steers
by the sign of the deviation from 32. A count over 16 words (512 bits) is not enough,
because error-free data then differs by 0 to 8 and a trim code half an eye off
centre, which makes one error in every 127 bits, still falls inside a window of 16.

3 Sequencer
===========

The sequence is reset, power-up wait, offset calibration, checker lock, boost search
and run, with a time-out for each phase counted in word clocks and set by register.

.. table:: Time-outs and fallbacks

   ==================== ==================================================================
   time-out             action
   ==================== ==================================================================
   calibration          set the flag, load the default trim code, go on to lock
   checker lock         calibrate and lock again at the next CTLE code; report failure
                        only after all eight codes have failed
   boost search         load the default CTLE code and restore the calibrated trim code
   ==================== ==================================================================

The calibrated trim code is never replaced by the default after calibration has
succeeded, because an offset that calibration removed would return at the slicers.
Received data is checked after every fallback, and the flag stays set while the
checker counts errors. A logic bench case has an eye that is closed at the default
CTLE code and open at code 7.

4 Flow
======

The logic goes through the kit's stock OpenROAD flow. ``data[7:0]`` is constrained
with minimum and maximum input delays against ``clk_div``, taken from the worst data
window that the lane bench measures at every corner, and input slack with the
propagated clock tree must not be negative at the slow and fast corners. The lane's
retiming rows, measured at the lane's own ``clk_div`` pin, do not include the
logic's clock tree.
