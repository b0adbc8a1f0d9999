=====================================
rufrx logic
=====================================

1 Function
==========

The logic is synthesisable SystemVerilog, one module a file, with ``core`` as its top.
The gearbox collects ``data[7:0]`` from the lane on ``clk_div`` (312.5 MHz) into 32-bit
words and divides ``clk_div`` by four in a register to make the word clock ``clk_word``
(78.125 MHz). Stream bit ``8*j + i`` of a word is ``data[i]`` of byte ``j``, and byte 0
is the earliest. The gearbox loads a word two ``clk_div`` cycles before ``clk_word``
rises and holds it for two cycles after, so the word clock samples it mid-window.
Everything else runs on ``clk_word``.

After reset the logic trains the lane on the PRBS7 that the far end sends. It
calibrates the offset trim, locks the PRBS7 checker, measures the vertical margin of
every CTLE code with the trim DAC and the checker, and keeps the code with the widest
error-free span of trim codes. It then runs with the chosen codes and counts errors.

The modules are listed below.

.. table:: Modules

   ================ ==============================================================
   module           function
   ================ ==============================================================
   ``core``         top, word register and word output
   ``reset_sync``   asynchronous assertion, release synchronised to its clock
   ``gearbox``      8:32 on ``clk_div`` and the divide-by-four word clock
   ``regs``         register block on the synchronous bus
   ``prbs7``        x^7 + x^6 + 1 generator, checker with lock and error counter
   ``prbs7_step``   next 32 bits of PRBS7 from the last seven
   ``offset_cal``   binary search of the trim code over 127-word counts
   ``boost_search`` error-free span of trim codes at every CTLE code
   ``sequencer``    bring-up sequence, time-outs and fallbacks
   ================ ==============================================================

2 Ports
=======

The ports of ``core`` are listed below. ``rst_n`` is asserted asynchronously and
released through a two-stage synchroniser in each clock domain. Every output is known
while ``rst_n`` is low and after its release.

.. table:: Ports of core

   =============== ===== ============ ===================================================
   port            dir   clock        function
   =============== ===== ============ ===================================================
   ``clk_div``     in                 312.5 MHz from the lane's clock divider
   ``rst_n``       in    async        reset, active low
   ``data[7:0]``   in    ``clk_div``  eight decisions, ``data[0]`` earliest
   ``addr[5:0]``   in    ``clk_word`` register address
   ``wdata[15:0]`` in    ``clk_word`` write data
   ``we``          in    ``clk_word`` write enable
   ``rdata[15:0]`` out   ``clk_word`` read data, one word after the address
   ``boost[2:0]``  out   ``clk_word`` CTLE code to the lane
   ``trim[8:0]``   out   ``clk_word`` offset trim code to the lane, offset binary
   ``clk_word``    out                78.125 MHz word clock
   ``word[31:0]``  out   ``clk_word`` received word, bit 0 earliest
   ``ready``       out   ``clk_word`` training has finished and the lane is running
   =============== ===== ============ ===================================================

The bus is synchronous to ``clk_word``. A write takes effect at the rising edge where
``we`` is high. ``rdata`` holds the register addressed at the previous rising edge.
The bus must not be used before the fourth rising edge of ``clk_word`` after reset is
released, because the word domain leaves reset on the second.

3 Registers
===========

The register map is given below. Time-outs are 24 bits, split over a low and a high
register, and are counted in words. Writes to read-only registers are ignored, and
unused addresses read 0.

.. table:: Register map

   ========= ====================== ========= ==========================================
   address   name                   reset     meaning
   ========= ====================== ========= ==========================================
   0x00      control                0x0001    bit 0 enable, bit 1 start (write 1,
                                              reads 0), bit 2 PRBS7 generator on
                                              ``word``
   0x01      status (read-only)     0x0000    bits 2:0 state, bit 3 checker locked,
                                              bit 4 ready
   0x02      default CTLE code      5         bits 2:0
   0x03      default trim code      256       bits 8:0
   0x04      margin                 4         trim codes, bits 7:0
   0x05      settle                 4         words, bits 7:0
   0x08      power-up wait, low     64        bits 15:0
   0x09      power-up wait, high    0         bits 23:16
   0x0a      calibration time-out   4096      low and high, as above
   0x0b
   0x0c      lock time-out          1024      low and high
   0x0d
   0x0e      search time-out        0x100000  low and high (1 048 576 words)
   0x0f
   0x10      flags (read-only)      0         bit 0 calibration failed, bit 1 lock
                                              failed, bit 2 search failed or timed
                                              out, bit 3 data error
   0x11      CTLE code (read-only)  5         code on ``boost``
   0x12      trim code (read-only)  256       code on ``trim``
   0x13      calibrated trim        256       last trim code that calibration
             (read-only)                      accepted, or the default trim code
   0x14      error count            0         words with an error in the run state,
             (read-only)                      saturating at 65535
   0x18-0x1f span of code 0 to 7    0         error-free trim codes of each CTLE
             (read-only)                      code in the last search
   ========= ====================== ========= ==========================================

The default CTLE code resets to 5, the code with the lane's best eye at typical.
Calibration starts at it, and every fallback loads it.

Training starts when enable is set, which it is after reset, and again whenever start
is written. A start clears the flags, the spans and the error count. With enable clear
the logic stays idle and drives the default codes.

4 Sequence
==========

The states of the sequencer are listed below in the order in which they run. Each
state with a time-out counts its own words from its first word.

.. table:: Sequence

   ============== ===================================== ======================== ===========================
   state          action                                exit                     time-out action
   ============== ===================================== ======================== ===========================
   idle (0)       default codes                         enable set               none
   power-up (1)   default codes                         power-up wait has passed none
   calibrate (2)  binary search of trim at the current  code accepted, or failed flag, default trim,
                  CTLE code                             after the step of 1      go to lock
   lock (3)       settle, then seed the checker and     127 error-free words     next CTLE code and
                  check 127 words, reseeding on error                            calibrate, or after eight
                                                                                 codes flag, calibrated
                                                                                 trim, default CTLE code,
                                                                                 go to run
   search (4)     span of every CTLE code               code 7 measured          flag, calibrated trim,
                                                                                 default CTLE code, go to run
   run (5)        chosen codes, settle, relock and      none                     none
                  count errors
   ============== ===================================== ======================== ===========================

4.1 Offset calibration
----------------------

The calibration counts ones and zeros over 127 words (4064 bits, 32 whole PRBS7
periods), in which error-free data holds exactly 32 more ones than zeros. It starts at
trim code 256 with a step of 128. A trim code is accepted when ``(ones - zeros) - 32``
lies within 8 of zero. Otherwise the trim moves by the step against the sign of that
deviation (too many ones lowers the trim) and the step halves. If the step of 1 has
been tried without success, the calibration has failed. A count over 16 words (512
bits) is not enough, because error-free data then differs by 0 to 8 and a trim code
half an eye off centre, which makes one error in every 127 bits, still falls inside a
window of 16.

A failed or timed-out calibration sets its flag and loads the default trim code. The
calibrated trim code is never replaced by the default after a calibration has
succeeded, because an offset that calibration removed would return at the slicers.
Every fallback below restores the calibrated trim register, which holds the default
trim code only while no calibration has succeeded.

4.2 Checker lock
----------------

The checker seeds its seven-bit state from the last seven bits of a received word and
compares each following word with its prediction. It is locked after 127 words without
a difference, and reseeds from any word that differs. A word whose last seven bits are
zero is refused as a seed and counted as an error, because PRBS7 never holds seven
zeros and a checker seeded with them would lock on a dead lane. Once locked, the
checker runs freely, so the boost search can count errors on it while the trim is
moved out of the eye. Over 127 words every bit of the stream is checked exactly once,
so the lock succeeds exactly when the lane makes no error at the current codes.

A lock time-out moves to the next CTLE code (modulo 8), calibrates and locks again.
After eight codes have failed, the lock flag is set, the calibrated trim and the
default CTLE code are loaded, and the lane goes to run without a search.

4.3 Boost search
----------------

For each CTLE code from 0 to 7, the search loads the code and the trim code at which
the checker locked (``t0``). If the 127 words at ``t0`` hold an error, the span is 0.
Otherwise the trim steps up from ``t0 + 1`` until a code counts an error (``hi``, or
512 if code 511 passes) and down from ``t0 - 1`` until a code counts an error (``lo``,
or -1 if code 0 passes). The span is ``hi - lo - 1``. Code 0 is kept first, and a higher
code replaces the kept one only when its span exceeds the kept span by more than the
margin register. Ties therefore keep the lower boost. At the end the trim goes to
``floor((lo + hi) / 2)`` of the kept code. A kept span of 0 fails the search. A failed
or timed-out search sets its flag, restores the calibrated trim code and loads the
default CTLE code.

4.4 Run
-------

In the run state the chosen codes are applied, the logic waits the settle words,
restarts the checker and counts every word that differs from PRBS7, including refused
seeds. Any such word sets the data-error flag, and the lane keeps running. The data
is checked in this way after every fallback.

5 Word counts
=============

Every trim or CTLE step is measured in ``S + 129`` words, where ``S`` is the settle
register: ``S + 1`` words of settling, 127 counted words and one word of decision. The
length ``D`` of each phase is counted from its first word, as below, and a time-out
fires exactly when ``D`` exceeds the time-out register. A phase that ends in the word
in which its time-out falls due has not timed out.

.. table:: Phase lengths

   ============= ==================================================== ==============================
   phase         length D in words                                    terms
   ============= ==================================================== ==============================
   calibration   ``1 + k (S + 129)``                                  ``k`` trim codes tried, 1 to 9
   lock          ``S + 129``                                          only when the lane is
                                                                      error-free, otherwise the
                                                                      lock always times out
   search        ``1 + sum over c of (2 + m(c) (S + 129))``           ``m(c)`` trim codes measured
                                                                      at code ``c``, ``t0``
                                                                      included
   ============= ==================================================== ==============================

The span of code ``c`` is written in the word ``sum over c' <= c of (2 + m(c') (S +
129))``, and a search time-out leaves 0 in the spans of the codes whose word had not
come before the time-out word. The power-up state lasts ``P + 1`` words for a wait
register of ``P``.

The settle register must cover the delay from a change of ``trim`` or ``boost`` to the
first word that the change has fully reached. In the logic bench that delay is one
word, so ``S`` must be at least 1 there, and the lane adds its own analog settling.

6 Verification
==============

6.1 Logic bench
---------------

The logic bench (``tclsh bench/logic.tcl``) simulates ``core`` in Icarus with a lane
stand-in that reads a flip table. The table holds, for each CTLE code and each of 4064
received bits, the trim code from which that decision is 1, and the stand-in turns the
current ``boost`` and ``trim`` into ``data[7:0]`` on ``clk_div``. For each case the
driver takes the expected codes, flags and spans from the training rule in Python
(``python3 -m rufrx.training expect TABLE``), which runs the same rule and word counts
on the table, and the testbench compares them with the ports and registers read over
the bus. It also checks the number of calibrations and searches, the CTLE code of each
calibration (the default code and then upwards, modulo 8), and in the run state an
error-free, locked checker wherever the rule expects one. Training is bounded by a
count of words, and a run that does not finish fails the driver. The bench prints
``failures``, ``reset_unknown_outputs`` and ``cpu_s``.

The cases are listed below. Their tables are synthetic, written by ``python3 -m
rufrx.cases tests/cases``, with error-free spans set per code, slicer offsets of -2 to
+3 trim codes, a wider margin for bits inside a run and a seeded scatter of 0 to 3
codes. The margin cases compare codes 3 and 6, so that neither result is the default
code. The model's flip tables at the tt, ss and ff corners run with the default
registers and are checked against the rule in the same way.

.. table:: Logic bench cases

   ================ ============================== ==================== ======================================
   case             table                          registers            expected result
   ================ ============================== ==================== ======================================
   typical          spans 12 to 60, widest at      defaults             CTLE code 3, trim 259
                    code 3, offset +3
   typical_phase    the same, stream started at    defaults             the same
                    bit 1000
   offset_half      the same, offset -27           defaults             calibration moves to 224, CTLE code 3,
                                                                        trim 229, within 2 of the eye centre
   cal_timeout      the same, offset -27           calibration 300      calibration flag, seven lock attempts
                                                                        on the default trim at codes 5, 6, 7,
                                                                        0, 1, 2 and 3, CTLE code 3, trim 229
   search_timeout   the same, offset +80 (20 mV)   search 5000          search flag, calibrated trim 320
                                                                        restored, default CTLE code 5
   closed_default   closed by 10 codes at codes 0  defaults             three lock attempts at codes 5, 6
                    to 6, 40 codes wide at code 7                       and 7, calibration flag from a closed
                                                                        code, CTLE code 7, trim 251
   margin_one       code 6 one code wider than 3   defaults             CTLE code 3
   margin_zero      the same                       margin 0             CTLE code 6
   margin_equal     code 6 wider by exactly 4      defaults             CTLE code 3
   margin_over      code 6 wider by 5              defaults             CTLE code 6
   margin_reverse   code 3 wider than 6 by 5       defaults             CTLE code 3
   dac_high         every flip code 512            defaults             eight lock attempts, calibration, lock
                                                                        and data-error flags, CTLE code 5,
                                                                        trim 256, running
   dac_low          every flip code 0              defaults             the same
   model_tt         the model's table at tt        defaults             as the training rule gives
   model_ss         the model's table at ss        defaults             as the training rule gives
   model_ff         the model's table at ff        defaults             as the training rule gives
   reset            typical table                  every setting        no unknown output during and after
                                                   written and read     reset, default codes in reset, reset
                                                                        values, read-back, idle codes,
                                                                        generator pattern
   ================ ============================== ==================== ======================================

The results of a run of ``tclsh bench/logic.tcl`` over every case above are given
below. They come from RTL simulation in Icarus 13.

.. table:: Logic bench results

   ============================ ========
   figure                       value
   ============================ ========
   failures                     0
   reset_unknown_outputs        0
   cpu_s                        88.0
   ============================ ========

The codes that the logic chose on the model's tables in the same run are given below.
The tables come from the model on the schematic characterisation at each corner
(``tclsh bench/lane.tcl -corner CORNER -stop model``), and the logic agreed with the
rule on every one.

.. table:: Logic on the model's tables

   ======== ========= ====== ================== ====================
   corner   CTLE code trim   widest span (code) span at code 5
   ======== ========= ====== ================== ====================
   tt       5         257    111 (5)            111
   ss       5         256    56 (5)             56
   ff       6         257    154 (6)            145
   ======== ========= ====== ================== ====================

``tclsh bench/logic.tcl -table PATH`` runs one table with the default registers, as
the lane bench does with the model's table, prints the codes, the calibrated trim, the
flags and ``logic_cpu_s``, and exits non-zero when the logic and the training rule
disagree.

The tests in ``tests/test_rtl.py`` run the calibration and lock time-outs exactly at
their boundaries (134 and 133 words, 133 and 132 words at the default settle) and
compare the logic with the rule. The search time-out was checked in the same way on
the typical table, and the logic agreed with the rule in every run. The runs are not
part of the tests because they take a full search each. Their results are given below.

.. table:: Search time-out on the typical table

   ========== ============== ========= ====== =====================================
   time-out   search flag    CTLE code trim   spans written
   ========== ============== ========= ====== =====================================
   43 375     0              3         259    codes 0 to 7
   43 374     1              5         256    codes 0 to 6
   20 757     1              5         256    codes 0 to 3
   20 756     1              5         256    codes 0 to 2
   ========== ============== ========= ====== =====================================

A planted fault, which writes the margin comparison of the boost search as ``>=``,
is caught by the margin_equal case, which then keeps CTLE code 6 instead of 3.

6.2 Synthesis
-------------

``yosys -s bench/logic/synth.ys`` reads the RTL with ``read_slang``, synthesises
``core`` to generic cells and fails on any latch. It gives 3434 cells, of which 552
are flip-flops, and no latch.

7 Flow
======

7.1 Settings
------------

The logic is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2). ``tclsh flow/flow.tcl`` (``make flow``) runs it from synthesis to
the final report and writes every result, log and report under ``build/flow``.
Synthesis reads the RTL with Yosys's slang frontend. The flow repairs the slow and
fast corners together, and OpenRCX extracts the routed design with the platform's
rules at the end.

The settings that differ from the platform's defaults are listed below.

.. table:: Flow settings

   ======================================== ========================= ================================
   setting                                  value                     reason
   ======================================== ========================= ================================
   ``CORNERS``                              slow fast                 slow 1.08 V 125 C, fast 1.32 V
                                                                      -40 C, repaired together
   ``HOLD_SLACK_MARGIN``                    0.08 ns                   the flow's hold view mixes the
                                                                      corners, and 0.05 ns left
                                                                      0.039 ns at fast at sign-off
   ``SETUP_SLACK_MARGIN``                   0.05 ns                   setup repair with some margin
   ``CORE_UTILIZATION``                     45 %
   ``PLACE_DENSITY``                        0.60
   ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``   1 site                    no abutting cells, so pin access
                                                                      checks no pairs of cells
   ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``   1 site                    the same, when legalised
   ``CTS_CLUSTER_SIZE``                     8                         Liberty's fanout limit of 8
   ``CTS_BUF_DISTANCE``                     100 um                    the same, at the tree's root
   layer adjustment (``FASTROUTE_TCL``)     Metal2 0.9, Metal3 0.7,   Metal2 and Metal3 kept mostly
                                            Metal4 and Metal5 0.3     for the pins' vias
   routing tracks                           0.48 um in x, 0.42 um in  on the cells' grid, which the
                                            y, Metal1 to Metal5       platform's tracks miss
   ``DETAILED_ROUTE_ARGS``                  the stock arguments and   pin access found once, at
                                            ``-no_pin_access``        global routing
   ``FILL_CELLS``                           fill_1, fill_2            no decap cells
   ``ABC_CLOCK_PERIOD_IN_PS``               3200                      the platform's guess from the
                                                                      SDC reads 0
   ``SKIP_REPORT_METRICS``                  1                         no stage reports, not read
   ``PWR_NETS_VOLTAGES``                    empty                     no IR drop analysis, not read
   ``GND_NETS_VOLTAGES``                    empty                     the same
   ``NUM_CORES``                            1                         least CPU time
   ======================================== ========================= ================================

The flow sources ``flow/flow.tcl`` back at three points. On the empty floorplan it makes
the routing tracks and then sets the global router's layer adjustments. At every load
of the design it places the word clock buffer after synthesis, reads ``flow/core.sdc``
again and sets the platform's wire RC. The SDC is read again because the copy that the
flow writes between its steps drops the derate.

The layer adjustments hold back 90% of Metal2 and 70% of Metal3 from global routing,
which sends the long runs to Metal4 and Metal5 and leaves the lower layers to the
pins' vias and their short links. The detailed router's first pass then leaves fewer
than half as many violations. The free site beside every cell keeps the
pins of neighbouring cells apart, and the access points that global routing finds are
reused by the detailed router. A second thread halves the wall time of detailed
routing at the same CPU time, but nearly doubles the CPU time of global placement and
of the clock tree step, so the flow runs on one.

A generated clock on the output of the divider's register stops the clock tree
builder, so a buffer (``word_clock_buffer``, sg13g2_buf_8) is inserted between
``phase[1]`` of the gearbox and the clock pins of the word domain, and ``clk_word`` is
created on its output. The buffer is marked as part of the netlist, because the clock
tree builder skips a net that a resizer buffer drives. The RTL is unchanged.

7.2 Constraints
---------------

The constraints are listed below. Every check is made with propagated clocks and a
derate of 0.95 on early and 1.05 on late cell and net delays.

.. table:: Timing constraints

   ==================================== ========================= ================================
   object                               constraint                reference
   ==================================== ========================= ================================
   ``clk_div``                          3.2 ns (312.5 MHz)        port
   ``clk_word``                         ``clk_div`` / 4           output of ``word_clock_buffer``
   ``data[7:0]``                        input delay 1.059 ns min, ``clk_div`` at the port
                                        2.339 ns max
   ``addr``, ``wdata``, ``we``          input delay 0 min,        ``clk_word``
                                        2.56 ns max
   ``rdata``, ``boost``, ``trim``,      output delay 0 min,       ``clk_word``
   ``word``, ``ready``                  2.56 ns max
   ``clk_div`` to ``clk_word``          setup and hold over two
                                        ``clk_div`` periods each
   ``rst_n``                            false path                asynchronous
   inputs, outputs                      driven by sg13g2_buf_4,
                                        loaded with 10 fF
   ==================================== ========================= ================================

The data window of ``data[7:0]`` comes from the lane bench of the CI run of commit
86a3b71, on the extracted TIA at tt, ss and ff. At the lane's own ``clk_div`` pin it
measured setup margins of 0.683, 0.717 and 0.661 ns and hold margins of 0.999, 0.959
and 1.027 ns, after the 0.20 ns setup and 0.10 ns hold of the flip-flops. The data
therefore changes no earlier than 0.959 + 0.10 = 1.059 ns and no later than 3.2 -
(0.661 + 0.20) = 2.339 ns after the rising edge of ``clk_div``. The input delays count
from the port, so the logic's own clock tree is timed against that window.

The gearbox loads its word two ``clk_div`` cycles before ``clk_word`` rises and holds
it for two cycles after, so the crossing into the word domain gets two ``clk_div``
periods for setup and two for hold. Because ``clk_word`` arrives after the divider's
register and its buffer, a hold check at a single edge misses by about 0.5 ns at the
fast corner, and a trial run with that check put 200 delay cells on the crossing. The
bus master and the receivers of the codes and words run on the
forwarded ``clk_word``, and each side of that interface is given 20% of its period.

7.3 Results
-----------

The figures below come from the routed logic of a work-tree run of commit 79305a4 on
2026-12-22, made by ``signoff sim signoff/rufrx.toml flow``. That bench (``tclsh bench/flow.tcl``) runs the whole flow and then times the
final design in OpenSTA with one corner's Liberty loaded at a time, the SPEF that
OpenRCX extracted, propagated clocks and ``flow/core.sdc`` with its derate. The
violations are the detailed router's count after its last iteration.

.. table:: Flow results

   ==================== ======== =====================================================
   figure               value    worst path
   ==================== ======== =====================================================
   route_violations     0
   setup_slack_slow_ns  0.7451   ``data[1]`` to the gearbox's word register
   hold_slack_slow_ns   0.2322   ``wdata[10]`` to a time-out register
   setup_slack_fast_ns  0.8448   ``data[7]`` to the gearbox's word register
   hold_slack_fast_ns   0.0694   ``wdata[1]`` to a time-out register
   ==================== ======== =====================================================

The window of ``data[7:0]`` is met at both corners. Its setup slack is the worst
setup slack of the design, and its worst hold slack into the gearbox is 0.773 ns at
slow (``data[2]``) and 0.913 ns at fast (``data[3]``), from the same OpenSTA sessions
with ``report_checks -path_delay min -from data[*]``.

The routed design holds 4147 cells (fillers aside) on a die of 404 by 404 um, with a
cell area of 68 359 um^2 at 51% utilisation. The flow's final report lists them as
below.

.. table:: Cells of the routed logic

   ======================= ======= ============
   type                    count   area (um^2)
   ======================= ======= ============
   flip-flops              552     27 044
   combinational           2775    29 384
   inverters               176     960
   clock buffers           164     7 200
   clock inverters         58      481
   timing repair buffers   421     3 268
   word clock buffer       1       24
   ======================= ======= ============

The resizer put 32 buffers on the inputs, 62 on the outputs and 392 on 143 nets over
the fanout limit, and the repair after the clock tree added 23 hold buffers. The
detailed router made four passes, which left 668, 48, 19 and 0 violations.

The bench took 7.0 minutes of wall time and 423 CPU seconds (``bench_cpu_s``) on one
thread, 284 of them in detailed routing. The settings before commit 79305a4 took 11.4
minutes and 1231 CPU seconds on two threads in the same conditions, with five passes
of the detailed router (1511, 477, 427, 8 and 0 violations) and the figures of their
CI run, in a work-tree run of commit 8fcca68 on 2026-12-22. A machine loaded by other
runs stretches both.
