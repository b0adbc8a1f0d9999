=====================================
rufrx design review
=====================================

1 Review of the plan
====================

The plan was reviewed before design by readers who had only the requirements and the
plan, and who worked concrete cases through it by hand. The table below keeps each
fault that they showed, the fix, and the test or run that covers it. A run that is not
written yet is named as planned.

.. table:: Findings of the first review

   ==== ============================================ ========= =========================================== ==============================================
   id   failing case                                 severity  fix                                         covered by
   ==== ============================================ ========= =========================================== ==============================================
   R1   Eight latches written every 0.4 ns leave     serious   Each demux aligns its pair with a third     lane bench, rows retime_setup and retime_hold
        all bits stable for 0.4 ns, and clk_div               latch, so the pairs change at 2.4 to 3.6 ns  (at least 0.5 ns), every corner
        rises within two gate delays of a write;              and share 2.0 ns; clk_div divides clk3 and
        a bit joins the wrong word at ss.                     rises mid-window.
   R2   A 0.4 V load drop and an NMOS follower put   serious   The TIA's PMOS followers are AC coupled and  operating-point bench, row least_headroom
        the TIA output at 0.1 to 0.2 V, which cuts            biased to 0.80 to 0.86 V; every interface's  (at least 50 mV), every corner
        off the NMOS CTLE pair.                               level and headroom is tabulated.
   R3   Balance of ones and zeros on live PRBS7 ends serious   Calibration accepts a code inside the eye;  logic bench case with an open eye (planned,
        calibration at the upper eye edge, and the            the checker locks before the search, which  not written yet)
        search starts before lock.                            centres trim between the edges it finds.
   R4   Noise without the dummy half and the CTLE's  serious   Dummy output filtered at 10 MHz, every term  noise bench at every corner (planned, not
        noise gain: 520 to 600 nArms against 450.             through the code 4 noise gain at 85 C.      written yet); TIA and CTLE design benches
   R5   A long common-gate device limits the TIA to  serious   TIA target 1.0 GHz, CTLE code 7 at least    ctle_ac bench (boost at every code, every
        1.0 GHz; detector, TIA and LA lose 10.7 dB            11 dB at ss.                                corner); TIA bandwidth in bench/tia_tb.sp
        against 8 dB of boost.
   R6   A noiseless binary search ends a step past   serious   9-bit DAC of 0.25 mV at the LA input and    offset bench, 20 fixed seeds (planned, not
        the null, and four slicers balance at their           slicer sigma at most 3 mV.                  written yet)
        middle offsets: 15 to 18 mV against 12 mV.
   R7   At 22 to 222 uA the aggressors' common-gate  serious   The main half sinks the mean photocurrent   lane bench, rows aggressor_a_input and
        devices turn off and their inputs move up to          in a slow loop; a clamp holds the drain     aggressor_b_input (at most 50 mV)
        1 V, coupling 20 to 50% of a victim bit.              when the current is low.
   R8   The logic's search on transistors costs 23   moderate  Each step settles 2 ns and takes one        offset bench CPU time (planned, not written
        CPU hours for 20 seeds.                               decision from each slicer.                  yet)
   R9   At 1.6 mApp even the zeros exceed the        moderate  None yet: the stretch row is expected to    overload bench (planned, not written yet)
        common-gate current.                                  stay unmet until a wider sink and a clamp
                                                              are added.
   R10  One CPU second a bit is optimistic for the   moderate  Measured in the lane bench and recorded.    lane bench figure cpu_s_per_bit
        lane with three TIAs.
   ==== ============================================ ========= =========================================== ==============================================

2 Second review
===============

A second reading of the plan and the specification, again without simulation, found
the cases below.

.. table:: Findings of the second review

   ==== ============================================ ========= =========================================== ==============================================
   id   failing case                                 severity  fix                                         covered by
   ==== ============================================ ========= =========================================== ==============================================
   S1   The demux dividers have no reset, and an     serious   rstsync synchronises the release to clk0    startup bench, row reset_order
        asynchronous release between the clk0 and             and passes it on through clk1, clk2 and
        clk1 edges starts demux 0 a cycle late, so            clk3, so every divider and clkdiv leave
        the words hold bits 4,1,2,3,8,5,6,7.                  reset in clock order.
   S2   Offset calibration over 16 words accepts a   serious   Count over 127 words and accept a code      logic bench (planned, not written yet);
        code half an eye off centre, which makes              within 8 of 32 more ones than zeros.        the rule is in the logic description
        one error in 127 bits.
   S3   A lock or search time-out loads the default  serious   Restore the calibrated trim code after a    logic bench (planned, not written yet);
        trim code over a good calibration, and 20 mV          lock or search time-out.                    the rule is in the logic description
        of offset returns at the slicers.
   S4   A lock time-out skips the boost search on a  serious   Calibrate and lock again at the next code,  logic bench case closed at the default code
        part whose eye is closed at the default               and fail only after all eight.              (planned, not written yet)
        code.
   S5   No check covers the logic's clock tree when  serious   Constrain data[7:0] in the flow by the      flow (planned, not written yet); the rule is
        it captures data: 0.5 ns of hold and 0.6 ns           lane's worst data window against clk_div.   in the logic description
        of tree delay take bits from the next byte.
   ==== ============================================ ========= =========================================== ==============================================
