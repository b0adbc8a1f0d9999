==========================================
Slicer kickback, attempt 1
==========================================

1 Change
========

Each slicer input carries a clocked dummy, an NMOS of 3/0.5 um (``xsdump`` and
``xsdumn``) with its gate on the input and its source and drain on ``clki``. During
precharge ``clki`` is low and the dummy holds an inverted channel under the input. As
``clki`` rises the channel goes, and its charge returns to the input at the moment the
input pair turns on and draws charge of its own. The clock buffer was widened (stage 1
from 3/3 um to 5/5 um, stage 2 from 12/4 um to 20/6 um) to carry the dummy channels on
``clki``, so that the buffer delay stays within 1.5 ps of its old value. The offset
bench now lists ``xsdump`` among its devices, because the dummy's charge lands on the
input at the decision and its mismatch adds to the offset.

The pair's gate charge was measured first. On a scratch deck with one slicer fed from
290 Ohm and 150 fF a side (the LA's last stage with the other slicers) and a held input
of 175 mV, the input was pulled toward zero by up to 35.5 mV, 25 to 125 ps after
``clki`` rose, and about 9.7 fC went from the source into the pair, which is 55 fF times
the input difference. Cross-coupled capacitors move only charge that the two mid nodes
later give back, since both fall to ground. They halved that peak (17.0 mV with 16 fF)
but left the 9.7 fC and moved it later. The dummy returns about 20 fF of the 55 fF as
``clki`` rises.

2 Results
=========

The table below gives the lane bench before and after the change. The lane was not run
on the unchanged slicer at tt or ff in this attempt, because the six lane runs allowed
were spent on the ss runs and the tt and ff runs after the change.

.. table:: Lane bench, before and after

   ====== ============== ========= ========== ============ ============= ============= =============
   corner version        errors    height     width (UI)   model width   width diff.   energy
                                   (mVppd)                 (UI)          (UI)          (pJ/bit)
   ====== ============== ========= ========== ============ ============= ============= =============
   ss     unchanged      0 of 136  346.90     0.656        0.719         0.062         3.961
   ss     5/0.25 um      0 of 136  340.27     0.672        0.719         0.047         4.033
   ss     kept, 3/0.5 um 0 of 136  339.64     0.672        0.719         0.047         4.034
   tt     kept, 3/0.5 um 0 of 144  425.71     0.875        0.891         0.016         4.986
   ff     kept, 3/0.5 um 0 of 144  562.47     0.875        0.891         0.016         6.206
   ====== ============== ========= ========== ============ ============= ============= =============

The width is judged on 64 phases a UI. Read on 400 phases a UI from the same waveforms
(a scratch reading with the lane bench's eye function), the ss eye is open over 267 ps
before the change and 269 ps after it, and the eye lies about 10 ps later against the
bit boundaries. The change therefore gains about 2 ps of true width, and the figure
moves from 42 to 43 phase steps because 269 ps just exceeds 43 steps of 6.25 ps. At ss
the model's long-run eye fell from 308.05 to 295.17 mVppd, because the LA's
characterisation sees the dummies' precharge load, and its long-run width stayed at
0.625 UI. The clock phase moved from 0.7106 to 0.7205 ns, and the setup and hold margins
stayed at 0.718 and 0.959 ns.

The table below gives the slicer bench and the offset bench before and after.

.. table:: Slicer and offset benches, before and after

   ============================ =================== =================== ===================
   figure                       tt                  ss                  ff
   ============================ =================== =================== ===================
   ``delay_5mv_ps``             398.66 / 388.32     544.13 / 537.61     306.34 / 292.41
   ``delay_5mv_cm085_ps``       399.16 / 387.04     542.47 / 534.22     307.75 / 292.20
   ``delay_5mv_cm100_ps``       393.26 / 383.99     544.63 / 538.52     297.97 / 285.82
   ``delay_250mv_ps``           284.56 / 275.38     383.54 / 378.48     221.00 / 208.07
   ``delay_clk_clki_ps``        58.72 / 59.36       73.61 / 75.06       48.20 / 48.37
   ``cin_precharge_ff``         33.84 / 53.03       44.41 / 63.62       33.06 / 53.29
   ``cin_evaluate_ff``          113.17 / 116.94     112.46 / 116.53     113.20 / 116.49
   ``supply_ua``                251.0 / 290.0       230.8 / 267.6       275.9 / 317.7
   ``kickback_peak_mv``         379.6 / 305.0       272.8 / 254.3       514.0 / 393.5
   ``kickback_rise_mv``         246.9 / 305.0       204.4 / 254.3       282.4 / 349.2
   ``kickback_fall_mv``         379.6 / 303.9       272.8 / 228.3       514.0 / 393.5
   ``kickback_diff_mv``         8.28 / 8.13         5.98 / 5.86         12.06 / 11.86
   ``wrong_decisions``          0 / 0               0 / 0               0 / 0
   ``offset_sigma_mv``          2.765 / 2.602       2.798 / 2.608       2.772 / 2.674
   ============================ =================== =================== ===================

At ff_hot_low the offset sigma is 3.346 mV before and 3.200 mV after, of which the dummy
carries 0.846 mV. The pair's share fell from 2.362 to 2.068 mV, because the dummy's
returned charge keeps more of the input difference at the gates while the pair
integrates. The dummies' release raises the rising-edge kick on each input, but the peak
falls at every corner. The supply rises by about 15%, which puts ff at 317.7 uA against
the 0.3 mA of the block table. Every ``delay_5mv`` figure is shorter.

Every figure is from the schematic slicer, with the extracted TIA in the lane. The lane
figures come from ``make extracted`` and ``tclsh bench/lane.tcl -corner C -tia
build/layout/tia_lane.spice -dir FOLDER`` on 8ab2720 (unchanged) and on work trees of
8ab2720 with the dummies at 5/0.25 um and at 3/0.5 um, which did not land. The bench
figures come from ``tclsh bench/sim.tcl bench/slicer_tb.sp C FOLDER`` and ``tclsh
bench/sim.tcl bench/slicer_offset.sp C FOLDER`` on 8ab2720 and on the 3/0.5 um work
tree, whose offset bench also lists ``xsdump``. The offset figures before the change use
the bench of 8ab2720, which has no dummy to list. The lanes ran on 8ab2720's flip-table
window of 0.1 UI, so training chose CTLE code 6 at ss.

3 Variants dropped
==================

The variants were judged on a scratch deck, kept in the run folder
/work/runs/kick_scratch outside the project, that replays LA stages 2 and 3 and the four
slicers from the ss lane of 8ab2720. It drives stage 2 with the stage 1 output and the
bias pins recorded from that lane and uses the lane's own clocks. Its copy of the
unchanged slicer gave 346.8 mVppd and 0.656 UI, and the lane gave 346.90 and 0.656. Each
variant's clocks were moved by the change in its buffer delay, as the lane's placement
does. The table below gives its figures at ss, on 64 and on 400 phases a UI.

.. table:: Replayed eye at ss, by variant

   =========================================== ============== =========== ============
   variant                                     height (mVppd) width (UI)  width, 400
   =========================================== ============== =========== ============
   unchanged slicer                            346.8          0.656       0.6675
   fixed 150 fF a side in place of the slicers 373.6          0.688       0.6925
   fixed 300 fF a side in place of the slicers 327.0          0.672       0.6775
   ideal cross-coupled capacitors, 8 fF        338.7          0.656       0.6650
   ideal cross-coupled capacitors, 16 fF       328.4          0.672       0.6625
   ``cap_cmim`` 3.45/3.45 um crossed (20 fF)   323.1          0.656       0.6650
   dummies 5/0.25 um, buffer unchanged         344.7          0.672       0.6725
   dummies 10/0.25 um, buffer unchanged        338.4          0.672       0.6750
   clock buffer change alone                   346.4          0.656       0.6675
   dummies 5/0.25 um and buffer                344.2          0.672       0.6725
   dummies 1.25/1 um and buffer                347.4          0.672       0.6700
   dummies 3/0.5 um and buffer (kept)          346.9          0.672       0.6725
   =========================================== ============== =========== ============

A fixed load of the slicers' mean capacitance is open about 4 ps longer than the
slicers, so the time-varying load costs no more than that at ss. A fixed 150 fF is open
10 ps longer again, so most of the gap to the model's 0.719 UI follows the load that the
slicers put on the LA, which no kickback cancellation removes. Cross-coupled capacitors,
ideal or MIM, narrowed the open span and cost 8 to 24 mV. The 20 fF MIM value is the
pair's gate-drain charge averaged over the mid-node swing at ss (20.6 fF from a DC sweep
of one input device, 21.9 fF at tt and 23.5 fF at ff). On the slicer bench it also took
``delay_5mv_ps`` at ss to 557.5 and ``kickback_peak_mv`` to 296.3. Half-size
cross-coupled dummies with source and drain on the opposite mid node raised the charge
drawn from the source by 50%, because their own channels form as the mid nodes fall.

The dummies of 5/0.25 um gave the lane 0.672 UI, but with the dummy in the
offset bench's list the sigma at ff_hot_low was 3.367 mV, above the 3.346 mV before. A 2
nm length spread moves the dummy's charge in proportion to its width, and that term
carried 0.90 mV. At 3/0.5 um it carries less, and the sigma is 3.200 mV. 1.25/1 um gave
3.140 mV but 0.670 UI on 400 phases, which is under 43 steps.

4 Verdict
=========

Not kept. The ss lane reached 0.672 UI with 7.3 mV (2.1%) less height and no errors,
and tt and ff showed no errors, but the true gain in width is about 2 ps, and the
figure crosses into 43 phase steps by about 0.25 ps, less than the 1 ps resolution of
the 400-phase reading. Delay, offset and kickback peak were better at every corner. The
input capacitance in precharge rose by about 20 fF a slicer, the rising-edge kick grew,
and the supply rose by about 15%, over the block table's 0.3 mA at ff. With the flip
table's phase window at 0.13 UI, training keeps CTLE code 5 at ss and the lane's eye
there is 0.781 UI wide (CI run of c2a1f64), so the width that the dummies add does not
pay for their supply. The lower offset sigma at ff_hot_low (3.200 mV) is still over the
3 mV budget.
