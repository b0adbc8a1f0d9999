=====================================
rufrx crossed corners
=====================================

1 Conditions
============

The locked corners pair slow devices with the low supply, the high temperature and
the worst-case passives, and fast devices with the opposite ends. The specification's
supply range (1.2 V ±5%) and temperature range (−20 to 85 °C) also allow the four
crossings in the table below, which the locked corners do not cover. The lane's gains
follow the absolute value of its ``rppd`` loads while its bias currents follow the
50 uA ``iref``, and the RGC headroom of the TIA falls with temperature, so these
crossings can be worse than ss or ff. Each crossing takes its hbt and dio sections
from its devices.

.. table:: Crossed corners

   ============== ======= ====== ======= ============= =====================
   name           devices supply temp    res, cap      nearest locked corner
   ============== ======= ====== ======= ============= =====================
   ``ss_cold``    ss      1.14 V −20 °C  wcs           ss
   ``ff_hot_low`` ff      1.14 V 85 °C   bcs           ff
   ``ss_bcs``     ss      1.14 V 85 °C   bcs           ss
   ``ff_wcs``     ff      1.26 V −20 °C  wcs           ff
   ============== ======= ====== ======= ============= =====================

The crossings are design runs outside CI. They sit in the corner table of the benches
beside tt, ss and ff, which stay as locked, and ``signoff`` never runs them.

2 Runs
======

``make crossed`` runs ``tclsh bench/crossed.tcl``, which runs the shortest bench of each
block once at every crossing, one run folder a bench under ``build/crossed/CORNER/``,
and then the trained lane at the crossings named by ``LANES`` (``ss_bcs`` by
default). The lane run is ``tclsh bench/lane.tcl -corner CORNER``: the blocks are
characterised at the crossing, the model and the logic choose the CTLE and trim codes,
and the lane bench's PRBS7 run follows on the transistor lane. ``make crossed`` passes
``-tia build/layout/tia_lane.spice``, so the lane, noise and operating-point runs
simulate the extracted TIA as the locked corners do, and the block benches stay on the
schematic. The runs of sections 3 to 5 were made on the schematic with 320 bits (two
PRBS7 periods compared) and the sparse solver at 5 ps, and those of section 6 on the
schematic with the lane bench's 188 bits, KLU and 10 ps; section 7 gives the run with
the extracted TIA. Up to three runs go at once. The script prints one line a check and exits non-zero
when a check misses or a run fails, and ``-run no`` prints the table again from the
run folders. Each folder's ``run.txt`` holds the command, the revision and the times.

.. table:: Benches of the crossed-corner run

   ================= ==================================== ===========================
   bench             blocks                               command
   ================= ==================================== ===========================
   ``tia_tb``        rxpad, tia (CTLE load)               ``bench/sim.tcl``
   ``ctle_ac``       ctle behind rxpad and tia, bias      ``bench/sim.tcl``
                     (LA stage load)
   ``la_tb``         la_stage, trimdac, bias (slicers)    ``bench/sim.tcl``
   ``la_stage_ac``   la_stage to 10 GHz, bias (slicers)   ``bench/sim.tcl``
   ``slicer_tb``     slicer                               ``bench/sim.tcl``
   ``slicer_offset`` slicer                               ``bench/sim.tcl``
   ``startup_tb``    demux, clkdiv, rstsync               ``bench/sim.tcl``
   ``bias_tb``       bias (blocks' bias devices)          ``bench/sim.tcl``
   ``bias_startup``  bias under a supply ramp             ``bench/sim.tcl``
   ``oppoint``       every block, in the lane             ``bench/oppoint.tcl``
   ``fe_startup``    front end under a supply ramp        ``bench/frontend_startup.tcl``
   ``noise``         front end at code 4                  ``bench/noise.tcl``
   ``lane``          every block, trained                 ``bench/lane.tcl``
   ================= ==================================== ===========================

Each figure is held to a row where the figure is that row's own, and otherwise to a
block budget of the architecture (TIA output window, booster load drop, CTLE code 7
boost at least 11 dB, trim range ±64 mV at the LA input, slicer delay 600 ps at 5 mV
and offset sigma 3 mV). Saturation margins of single devices are held to the 50 mV of
least_headroom and the TIA bench's input excursion to the 50 mV of the aggressor rows.
Crosstalk and the offset bench were not run at the crossings.

The figures in this section and the next come from the schematic, with estimated
wire loads, in the runs listed in the table below. All ran on 2026-12-20. The
circuits in ``spice/`` are the same at every commit named, except where the table
says otherwise.

.. table:: Runs behind the figures

   ========================================= ============================== ==============================
   runs                                      command                        tree
   ========================================= ============================== ==============================
   block benches but ``tia_tb`` and          ``tclsh bench/crossed.tcl``    work tree at 7328fae and
   ``noise``, four crossings and ss          ``-lane "" -jobs 2``           83ae8df with this change
   ``tia_tb`` and ``noise``, four crossings  ``tclsh bench/crossed.tcl``    copy of c295f82 with this
   and ss; ``oppoint`` at ss                 ``-benches "tia_tb noise"``    change
   lane at ss_bcs                            ``tclsh bench/lane.tcl``       work tree at c812f91 with
                                             ``-corner ss_bcs``             this change
   lane at ff_hot_low                        ``tclsh bench/crossed.tcl``    work tree at 83ae8df with
                                             ``-benches lane``              this change, TIA without its
                                                                            four 5 fF wire estimates
   lanes at ss_cold and ss                   as above                       copy of c295f82 with this
                                                                            change
   ``oppoint`` at tt and ff                  as above                       copy of c295f82 with this
                                                                            change
   LA mend of section 5: lanes at ss and     as above                       the same copy with the mend
   ss_bcs, ``oppoint`` at every corner,
   ``la_tb`` at ss and ss_bcs (version 1),
   ``oppoint`` at every corner (version 2)
   ========================================= ============================== ==============================

The work tree's ``tia.sp`` lacked the four 5 fF wire estimates of the TIA while the
block benches and the ff_hot_low lane ran, so ``tia_tb`` and ``noise`` were run again
on a copy of c295f82 and those runs replace the first. The operating point does not
depend on those capacitors. The ff_hot_low lane was not run again. The ss_bcs lane
ran at c812f91, whose characterisation fitted the limiter over a wider input range
than c295f82, so its model figures and clock placement come from the earlier fit.


3 Results
=========

Every figure below is from the schematic, except the long-run eye height, which is the
model's. A check passes when the figure is inside the limit, and a miss against a
block budget is not a miss of the specification. The figure names are those that the
benches print, with their units in the name.

The table below gives the checks at ss_cold (slow devices, 1.14 V, −20 °C, wcs
passives).

.. table:: Checks at ss_cold

   =============  ============================  ========  =============  ============================  =======
   bench          figure                        value     limit          row or budget                 verdict
   =============  ============================  ========  =============  ============================  =======
   tia_tb         ``bw_ghz``                    0.9106    at least 1.0   budget                        miss
   tia_tb         ``outp_v``                    0.8891    at least 0.75  budget                        pass
   tia_tb         ``outp_v``                    0.8891    at most 0.9    budget                        pass
   tia_tb         ``boost_load_v``              0.09635   at least 0.2   budget                        miss
   tia_tb         ``cg_margin_v``               -0.00994  at least 0.05  budget, as least_headroom     miss
   tia_tb         ``icg_222_ua``                172       at least 50    budget                        pass
   tia_tb         ``icg_min_ua``                80.61     at least 50    budget                        pass
   tia_tb         ``loop_khz``                  11.62     at most 100    budget                        pass
   tia_tb         ``excursion_mv``              32.46     at most 50     budget, as aggressor_a_input  pass
   ctle_ac        ``boost_min_db``              0.03567   at most 1      boost_low                     pass
   ctle_ac        ``boost_max_db``              12.56     at least 6     boost_high                    pass
   ctle_ac        ``boost_db_code0``            0.03567   at most 0.5    budget                        pass
   ctle_ac        ``boost_db_code7``            12.56     at least 11    budget                        pass
   ctle_ac        ``boost_reversals``           0         at most 0      budget                        pass
   la_tb          ``trim_range_pos_mv``         65.76     at least 64    budget                        pass
   la_tb          ``trim_range_neg_mv``         -66.04    at most -64    budget                        pass
   la_tb          ``pair1_vsat``                0.4845    at least 0.05  budget, as least_headroom     pass
   la_tb          ``pair3_vsat``                0.5178    at least 0.05  budget, as least_headroom     pass
   slicer_tb      ``wrong_decisions``           0         at most 0      budget                        pass
   slicer_tb      ``delay_5mv_ps``              568       at most 600    budget                        pass
   slicer_offset  ``offset_sigma_mv``           2.665     at most 3      budget                        pass
   startup_tb     ``misordered_releases``       0         at most 0      reset_order                   pass
   oppoint        ``least_headroom_mv``         -11.4     at least 50    least_headroom                miss
   noise          ``input_noise_na``            383.8     at most 450    input_noise                   pass
   lane           ``bit_errors``                0         at most 0      prbs_errors                   pass
   lane           ``bits_checked``              272       at least 127   prbs_bits                     pass
   lane           ``eye_height_mv``             263.8     at least 150   eye_height                    pass
   lane           ``eye_width_ui``              0.562     at least 0.6   eye_width                     miss
   lane           ``setup_margin_ns``           0.713     at least 0.5   retime_setup                  pass
   lane           ``hold_margin_ns``            0.961     at least 0.5   retime_hold                   pass
   lane           ``aggressor_a_excursion_mv``  32.58     at most 50     aggressor_a_input             pass
   lane           ``aggressor_b_excursion_mv``  32.47     at most 50     aggressor_b_input             pass
   lane           ``model_error_pct``           4.35      at most 20     model_agreement               pass
   lane           ``phase_difference_ui``       0         at most 0.05   model_phase                   pass
   lane           ``longrun_eye_height_mv``     209.1     at least 150   model_eye_height, model       pass
   =============  ============================  ========  =============  ============================  =======

The table below gives the checks at ff_hot_low (fast devices, 1.14 V, 85 °C, bcs
passives). Its lane ran with the TIA lacking its four 5 fF wire estimates.

.. table:: Checks at ff_hot_low

   =============  ============================  =======  =============  ============================  =======
   bench          figure                        value    limit          row or budget                 verdict
   =============  ============================  =======  =============  ============================  =======
   tia_tb         ``bw_ghz``                    1.254    at least 1.0   budget                        pass
   tia_tb         ``outp_v``                    0.7322   at least 0.75  budget                        miss
   tia_tb         ``outp_v``                    0.7322   at most 0.9    budget                        pass
   tia_tb         ``boost_load_v``              0.4015   at least 0.2   budget                        pass
   tia_tb         ``cg_margin_v``               0.2144   at least 0.05  budget, as least_headroom     pass
   tia_tb         ``icg_222_ua``                152.9    at least 50    budget                        pass
   tia_tb         ``icg_min_ua``                60.91    at least 50    budget                        pass
   tia_tb         ``loop_khz``                  14.55    at most 100    budget                        pass
   tia_tb         ``excursion_mv``              13.16    at most 50     budget, as aggressor_a_input  pass
   ctle_ac        ``boost_min_db``              -0.2908  at most 1      boost_low                     pass
   ctle_ac        ``boost_max_db``              10.68    at least 6     boost_high                    pass
   ctle_ac        ``boost_db_code0``            -0.2908  at most 0.5    budget                        pass
   ctle_ac        ``boost_db_code7``            10.68    at least 11    budget                        miss
   ctle_ac        ``boost_reversals``           0        at most 0      budget                        pass
   la_tb          ``trim_range_pos_mv``         62.15    at least 64    budget                        miss
   la_tb          ``trim_range_neg_mv``         -62.41   at most -64    budget                        miss
   la_tb          ``pair1_vsat``                0.2924   at least 0.05  budget, as least_headroom     pass
   la_tb          ``pair3_vsat``                0.3476   at least 0.05  budget, as least_headroom     pass
   slicer_tb      ``wrong_decisions``           0        at most 0      budget                        pass
   slicer_tb      ``delay_5mv_ps``              401      at most 600    budget                        pass
   slicer_offset  ``offset_sigma_mv``           3.644    at most 3      budget                        miss
   startup_tb     ``misordered_releases``       0        at most 0      reset_order                   pass
   oppoint        ``least_headroom_mv``         -35      at least 50    least_headroom                miss
   noise          ``input_noise_na``            406.2    at most 450    input_noise                   pass
   lane           ``bit_errors``                0        at most 0      prbs_errors                   pass
   lane           ``bits_checked``              272      at least 127   prbs_bits                     pass
   lane           ``eye_height_mv``             208.5    at least 150   eye_height                    pass
   lane           ``eye_width_ui``              0.828    at least 0.6   eye_width                     pass
   lane           ``setup_margin_ns``           0.678    at least 0.5   retime_setup                  pass
   lane           ``hold_margin_ns``            1.009    at least 0.5   retime_hold                   pass
   lane           ``aggressor_a_excursion_mv``  13.2     at most 50     aggressor_a_input             pass
   lane           ``aggressor_b_excursion_mv``  13.24    at most 50     aggressor_b_input             pass
   lane           ``model_error_pct``           0.93     at most 20     model_agreement               pass
   lane           ``phase_difference_ui``       0        at most 0.05   model_phase                   pass
   lane           ``longrun_eye_height_mv``     198.4    at least 150   model_eye_height, model       pass
   =============  ============================  =======  =============  ============================  =======

The table below gives the checks at ss_bcs (slow devices, 1.14 V, 85 °C, bcs passives).

.. table:: Checks at ss_bcs

   =============  ============================  ========  =============  ============================  =======
   bench          figure                        value     limit          row or budget                 verdict
   =============  ============================  ========  =============  ============================  =======
   tia_tb         ``bw_ghz``                    1.073     at least 1.0   budget                        pass
   tia_tb         ``outp_v``                    0.8562    at least 0.75  budget                        pass
   tia_tb         ``outp_v``                    0.8562    at most 0.9    budget                        pass
   tia_tb         ``boost_load_v``              0.1865    at least 0.2   budget                        miss
   tia_tb         ``cg_margin_v``               0.04896   at least 0.05  budget, as least_headroom     miss
   tia_tb         ``icg_222_ua``                185.5     at least 50    budget                        pass
   tia_tb         ``icg_min_ua``                95.52     at least 50    budget                        pass
   tia_tb         ``loop_khz``                  9.607     at most 100    budget                        pass
   tia_tb         ``excursion_mv``              22.52     at most 50     budget, as aggressor_a_input  pass
   ctle_ac        ``boost_min_db``              -0.04902  at most 1      boost_low                     pass
   ctle_ac        ``boost_max_db``              10.68     at least 6     boost_high                    pass
   ctle_ac        ``boost_db_code0``            -0.04902  at most 0.5    budget                        pass
   ctle_ac        ``boost_db_code7``            10.68     at least 11    budget                        miss
   ctle_ac        ``boost_reversals``           0         at most 0      budget                        pass
   la_tb          ``trim_range_pos_mv``         63.56     at least 64    budget                        miss
   la_tb          ``trim_range_neg_mv``         -63.82    at most -64    budget                        miss
   la_tb          ``pair1_vsat``                0.4195    at least 0.05  budget, as least_headroom     pass
   la_tb          ``pair3_vsat``                0.4569    at least 0.05  budget, as least_headroom     pass
   slicer_tb      ``wrong_decisions``           0         at most 0      budget                        pass
   slicer_tb      ``delay_5mv_ps``              570       at most 600    budget                        pass
   slicer_offset  ``offset_sigma_mv``           2.963     at most 3      budget                        pass
   startup_tb     ``misordered_releases``       0         at most 0      reset_order                   pass
   oppoint        ``least_headroom_mv``         44.8      at least 50    least_headroom                miss
   noise          ``input_noise_na``            425.3     at most 450    input_noise                   pass
   lane           ``bit_errors``                0         at most 0      prbs_errors                   pass
   lane           ``bits_checked``              272       at least 127   prbs_bits                     pass
   lane           ``eye_height_mv``             175.1     at least 150   eye_height                    pass
   lane           ``eye_width_ui``              0.641     at least 0.6   eye_width                     pass
   lane           ``setup_margin_ns``           0.717     at least 0.5   retime_setup                  pass
   lane           ``hold_margin_ns``            0.959     at least 0.5   retime_hold                   pass
   lane           ``aggressor_a_excursion_mv``  22.6      at most 50     aggressor_a_input             pass
   lane           ``aggressor_b_excursion_mv``  22.49     at most 50     aggressor_b_input             pass
   lane           ``model_error_pct``           0.32      at most 20     model_agreement               pass
   lane           ``phase_difference_ui``       0.078     at most 0.05   model_phase                   miss
   lane           ``longrun_eye_height_mv``     150.1     at least 150   model_eye_height, model       pass
   =============  ============================  ========  =============  ============================  =======

The table below gives the checks at ff_wcs (fast devices, 1.26 V, −20 °C, wcs
passives). No lane was run there.

.. table:: Checks at ff_wcs

   =============  =======================  =======  =============  ============================  =======
   bench          figure                   value    limit          row or budget                 verdict
   =============  =======================  =======  =============  ============================  =======
   tia_tb         ``bw_ghz``               1.264    at least 1.0   budget                        pass
   tia_tb         ``outp_v``               0.8039   at least 0.75  budget                        pass
   tia_tb         ``outp_v``               0.8039   at most 0.9    budget                        pass
   tia_tb         ``boost_load_v``         0.4065   at least 0.2   budget                        pass
   tia_tb         ``cg_margin_v``          0.2344   at least 0.05  budget, as least_headroom     pass
   tia_tb         ``icg_222_ua``           152.2    at least 50    budget                        pass
   tia_tb         ``icg_min_ua``           56.84    at least 50    budget                        pass
   tia_tb         ``loop_khz``             25.12    at most 100    budget                        pass
   tia_tb         ``excursion_mv``         9.235    at most 50     budget, as aggressor_a_input  pass
   ctle_ac        ``boost_min_db``         -0.1656  at most 1      boost_low                     pass
   ctle_ac        ``boost_max_db``         12.82    at least 6     boost_high                    pass
   ctle_ac        ``boost_db_code0``       -0.1656  at most 0.5    budget                        pass
   ctle_ac        ``boost_db_code7``       12.82    at least 11    budget                        pass
   ctle_ac        ``boost_reversals``      0        at most 0      budget                        pass
   la_tb          ``trim_range_pos_mv``    61.69    at least 64    budget                        miss
   la_tb          ``trim_range_neg_mv``    -61.95   at most -64    budget                        miss
   la_tb          ``pair1_vsat``           0.4546   at least 0.05  budget, as least_headroom     pass
   la_tb          ``pair3_vsat``           0.4246   at least 0.05  budget, as least_headroom     pass
   slicer_tb      ``wrong_decisions``      0        at most 0      budget                        pass
   slicer_tb      ``delay_5mv_ps``         323.7    at most 600    budget                        pass
   slicer_offset  ``offset_sigma_mv``      2.922    at most 3      budget                        pass
   startup_tb     ``misordered_releases``  0        at most 0      reset_order                   pass
   oppoint        ``least_headroom_mv``    47.7     at least 50    least_headroom                miss
   noise          ``input_noise_na``       367.7    at most 450    input_noise                   pass
   =============  =======================  =======  =============  ============================  =======

4 Misses and causes
===================

Every miss comes from the absolute value of the kit's resistors or from the
thresholds at the cold end, against currents that are copies of the fixed ``iref``.
The ``rppd`` sheet resistance is 234 Ohm at bcs and 286 Ohm at wcs, so the bcs loads
are 18% below those of the locked ss corner. The figures quoted below for ss come
from the same benches at ss, in the same runs.

**ss_bcs.** The trained lane meets every row of the specification. The logic chose
CTLE code 6, one above its choice at ss, and the lane gave 0 errors in 272 bits, an
eye of 175 mVppd and 0.641 UI at the slicer inputs. The gain is lower in every block:

- The TIA transimpedance is the load's absolute value, 2.10 kOhm against 2.65 kOhm at
  ss (a ratio of 0.80).
- The CTLE and LA common-mode loops hold each load's drop, so their tail currents
  rise as the loads fall (LA stage 1 at 0.54 mA against 0.43 mA). The LA gain falls
  from 18.9 dB to 17.6 dB, because the gain of a stage goes with the square root of
  its load at a fixed drop.
- The boost of every CTLE code falls with the degeneration resistor (code 5 from
  7.3 dB to 5.6 dB, code 7 from 11.7 dB to 10.7 dB, under its 11 dB budget), so the
  search moves one code up.

The misses at ss_bcs are margins. The larger LA tail currents leave the stage 2 tail
device 44.8 mV in saturation (58 mV at ss), under the 50 mV of least_headroom. The
common-gate current of the TIA is the input level over the sink resistor, so it also
rises as the resistor falls, and the common-gate devices keep 47 to 49 mV. The
booster current is a bias copy, so its load drop falls with the load to 0.186 V,
under the 0.2 V budget. The trim range is the DAC's fixed current over the gm of
the first stage, which rises with the tail current, so it narrows from ±75 mV at ss to
±63.6 mV against the ±64 mV budget. The best phases of the model and the lane differ
by 0.078 UI while their eye centres differ by 0.008 UI, as the model_phase row does at
ff.

**ss_cold.** The TIA runs out of supply. At −20 °C the slow devices need more gate
voltage, so the input node, set by the booster's gate-source voltage, rises from
0.376 V at ss to 0.419 V. The common-gate current is that level over the sink
resistor and its load drop is that current times the load, so the common-gate
device is left about vdd − v(in) (1 + R\ :sub:`load` / R\ :sub:`sink`), which is
1.14 − 0.419 × 2.35 = 0.155 V. That is under its vdsat, and the device is 10 mV out
of saturation in the TIA bench. The regulated
gate must also sit one higher gate-source voltage above the input, which leaves the
booster load 0.096 V against its 0.2 V budget and cuts the booster's gain. The TIA
bandwidth falls to 0.91 GHz, against 0.97 GHz at ss, where the 1.0 GHz budget is
already missed. The lane's operating point puts the dummy common-gate device 11.4 mV
out of saturation, and the least_headroom row misses by 61 mV. The trained lane chose
code 5 and gave 0 errors in 272 bits
and an eye 264 mVppd high, but only 0.562 UI wide, under the specification's 0.6 UI.
The model put code 5 at 0.609 UI and code 4 at 0.641 UI and 184 mVppd, and the search
kept code 5 for its wider trim span (53 codes against 42), which follows the height.
The narrow eye follows the TIA's bandwidth loss. A lane at code 4 was not run.

**ff_hot_low.** At 85 °C and 1.14 V the fast PMOS followers need little source-gate
voltage, so the TIA outputs sit at 0.732 V, under the 0.75 to 0.9 V window for the
CTLE inputs. The operating point finds two loop amplifiers out of saturation. The
TIA sink loop's diode (``xmotadiode``, 2 um long at a fraction of a microamp) is
35 mV short, and the reference input device of the first LA stage's common-mode loop
amplifier (``xmotaref``) is 31 mV short. The drain of that device is the loop
amplifier's output, which drives the minimum-length loop device of the tail, and a
fast, hot device needs little gate voltage there. That level was not printed by these
runs, so the cause is inferred. Both loops still close, as the lane run shows. The
CTLE boost at code 7 is
10.7 dB and the trim range ±62.2 mV, for the bcs reasons given at ss_bcs. The slicer's
offset sigma, from its device sensitivities, is 3.64 mV against the 3 mV budget.
At that sigma the offset budget of one DAC step and three sigma of the slicers'
balance point grows from 10.3 mV to about 11.6 mV, still inside the specification's
12 mV. The trained lane chose code 5 and met every row, with an eye of 209 mVppd and
0.828 UI.

**ff_wcs.** The reference input device of the first LA stage's loop amplifier keeps
47.7 mV, and the trim range is ±61.7 mV, because gm is highest at −20 °C. Every other
figure passes with margin, and the lane was not run at ff_wcs.


5 Mends
=======

Mends are circuit changes, so none of them is made in ``spice/``. One was tried on a
copy of the repository and is described with its figures, and the others are
described with what they would cost.

**LA tail devices (tried).** The first version makes four devices of ``la_stage``
1.5 times wider at the same length: the bias diode (``xmbias``, 15 um in 3 fingers),
the fixed tail device (``xmtail``, 60 um in 12), the loop amplifier's tail
(``xmotatail``, 6 um) and the loop device (``xmcm``, 60 um in 15). Every mirror ratio
stays, so the currents are unchanged and only the vdsat of the tail devices falls.
The second version leaves ``xmcm`` as it is. The table below compares both with the
unchanged circuit, all from the schematic.

.. table:: LA tail mend, schematic

   ===================================== ================ ================ ================
   figure                                unchanged        version 1        version 2
   ===================================== ================ ================ ================
   least headroom at tt (mV)             83.3             83.3             83.3
   least headroom at ss (mV)             54.1             54.1             54.1
   least headroom at ff (mV)             73.6             49.4             75.6
   least headroom at ss_bcs (mV)         44.8             46.9             46.9
   LA interface margins at ss_bcs (mV)   45               56               47
   least headroom at ss_cold (mV)        −11.4            −11.4            −11.4
   least headroom at ff_hot_low (mV)     −35.0            −53.8            −35.0
   least headroom at ff_wcs (mV)         47.7             25.9             49.3
   LA gain at ss, ss_bcs (dB)            18.9, 17.6       19.0, 17.7       not run
   lane at ss: errors, eye (mVppd, UI)   0, 211, 0.609    0, 213, 0.609    not run
   lane at ss_bcs: errors, eye           0, 175, 0.641    0, 177, 0.641    not run
   ===================================== ================ ================ ================

Version 1 lifts the LA's margins at ss_bcs from 45 mV to 56 mV and costs nothing at
ss, where the eye is unchanged to within 2 mV and keeps 0.609 UI. Its ss_bcs lane,
at the fit of c295f82, also chose code 6 and gave a phase difference of 0.047 UI,
which cannot be compared with the 0.078 UI of the unchanged lane at the earlier fit. It is rejected all
the same, because the wider loop device needs less gate voltage for its current, which
lowers the loop amplifier's output and with it the margin of the amplifier's
reference input device at ff, from 73.6 mV to 49.4 mV, under the row. Version 2 keeps
ff, but the
stage 3 loop device then sets the LA's margin at ss_bcs at 47 mV, and the TIA's
common-gate devices also sit at 47 mV there. Neither version brings least_headroom
to 50 mV at ss_bcs, so the LA mend is not enough by itself, and it only pays together
with a TIA change that is not in reach here (below). The loop device's margin would
need a longer device or a lower common-mode reference, and both move the loop and
the output level at every corner.

**TIA headroom at the cold end (not tried).** The common-gate margin at ss_cold is
set by the input level, which is a booster gate-source voltage, and by the ratio of
the load to the sink resistor. A longer booster has a lower threshold and would lower
the input node, but its gate capacitance sits on the input node and its transit
frequency falls, which costs the bandwidth and the noise that the booster was sized
for. A larger sink resistor lowers the common-gate current and its load drop, but
takes away the common-gate current that the aggressor steps need, which is already
down to 56.8 uA of the 50 uA budget at ff_wcs. Neither fits in without a new TIA
noise and bandwidth budget, so none is in reach here.

**TIA output level at ff_hot_low (not tried).** The follower level is a fixed
fraction of the supply (0.18 vdd). Raising it lifts every corner, and ss_cold already
puts the outputs at 0.889 V, 11 mV under the top of the window, so the level would
have to track the PMOS threshold instead.

**Code choice at ss_cold (not tried).** The model's long run puts code 4 at 0.641 UI
where code 5 gives 0.609 UI, so a search that also holds the width, or a larger
replacement threshold, would likely pass the eye width at ss_cold with the TIA
unchanged. That is a change to the logic and the model's search, and no lane at code
4 was run to confirm it.

**CTLE code 7 and trim range.** Both are block budgets. The search chose code 6 at
ss_bcs and code 5 at ff_hot_low, below code 7, so the lower top boost cost no row
there. The lanes carry no mismatch and kept trim code 256, so the narrower trim range
is not exercised by these runs, and the offset bench, which would use it, was not run
at the crossings.

6 After the TIA's second cut
============================

The crossings were run again after the TIA's second cut (crosstalk cancellation,
bandwidth at the drain node, a booster at 1.5 times its current and a sink whose
current holds at the cold end), with ``make crossed LANES="ss_cold ss_bcs"`` on the
work tree of 4a6ea1e on 2026-12-22 (block benches and lanes on the schematic). The
lane decks started their operating point with gmin stepping, as they do since that
tree. The table below gives every check of that run that missed, with the TIA's own
figures and the lanes.

.. table:: Crossed corners after the TIA's second cut (schematic)

   ========== ============== =========================== ======== ============= =====================
   corner     bench          figure                      value    limit         row or budget
   ========== ============== =========================== ======== ============= =====================
   ss_cold    tia_tb         ``cg_margin_v``             0.0871   at least 0.05 budget
   ss_cold    tia_tb         ``bw_ghz``                  1.23     at least 1.0  budget
   ss_cold    tia_tb         ``boost_load_v``            0.1105   at least 0.2  budget, missed
   ss_cold    oppoint        ``least_headroom_mv``       51.6     at least 50   least_headroom
   ss_cold    noise          ``input_noise_na``          445.6    at most 450   input_noise
   ss_cold    lane           ``bit_errors``              0        at most 0     prbs_errors
   ss_cold    lane           ``eye_height_mv``           579.6    at least 150  eye_height
   ss_cold    lane           ``eye_width_ui``            0.734    at least 0.6  eye_width
   ss_cold    lane           ``model_error_pct``         1.96     at most 20    model_agreement
   ff_hot_low tia_tb         ``outp_v``                  0.7322   at least 0.75 budget, missed
   ff_hot_low ctle_ac        ``boost_db_code7``          10.82    at least 11   budget, missed
   ff_hot_low la_tb          ``trim_range_pos_mv``       62.15    at least 64   budget, missed
   ff_hot_low slicer_offset  ``offset_sigma_mv``         3.644    at most 3     budget, missed
   ff_hot_low oppoint        ``least_headroom_mv``       -31.1    at least 50   least_headroom, missed
   ff_hot_low noise          ``input_noise_na``          453.8    at most 450   input_noise, missed
   ss_bcs     tia_tb         ``cg_margin_v``             -0.0325  at least 0.05 budget, missed
   ss_bcs     tia_tb         ``boost_load_v``            0.1668   at least 0.2  budget, missed
   ss_bcs     ctle_ac        ``boost_db_code7``          10.56    at least 11   budget, missed
   ss_bcs     la_tb          ``trim_range_pos_mv``       63.56    at least 64   budget, missed
   ss_bcs     oppoint        ``least_headroom_mv``       -32.6    at least 50   least_headroom, missed
   ss_bcs     noise          ``input_noise_na``          447.1    at most 450   input_noise
   ss_bcs     lane           ``bit_errors``              0        at most 0     prbs_errors
   ss_bcs     lane           ``eye_width_ui``            0.781    at least 0.6  eye_width
   ff_wcs     tia_tb         ``icg_min_ua``              33.63    at least 50   budget, missed
   ff_wcs     oppoint        ``least_headroom_mv``       47.6     at least 50   least_headroom, missed
   ========== ============== =========================== ======== ============= =====================

Every lane row is met at ss_cold and ss_bcs. At ss_cold the trained lane chose code 5
and gave 0 errors in 136 bits and an eye of 580 mVppd and 0.734 UI, against 0.562 UI
before, because the common-gate device keeps 87 mV of margin. The sink's rhigh share
holds its current at 151 uA there, where an rppd sink of the same current at ss gave
175 uA and 3 mV of margin.

The same share costs margin where the passives move apart from the devices. The
rhigh sheet moves by a factor of 1.67 between its wcs and bcs sections, against 1.22
for the rppd load, so at ss_bcs the common-gate current rises to 223 uA and the device
is 33 mV out of saturation, and at ff_wcs it falls to 132 uA, which leaves 34 uA at an
aggressor's 222 uA peak against the 50 uA budget. The lane at ss_bcs still meets every
row. An rppd sink keeps 60 mV at ss_bcs and 57 uA at ff_wcs but only 3 mV at ss_cold,
so no sink of one or two of the kit's resistors serves all four crossings; a sink
current that follows the load's rppd and the booster's threshold is left to the bias
that tracks the passives. The LA's loop amplifiers set the least headroom at
ff_hot_low and ff_wcs, as before.

The noise at the crossings is the schematic's, without the TIA's wiring, which took
31 nArms off at ss (474 on the schematic, 443 extracted). The 453.8 nArms at
ff_hot_low was not run on the extraction.


7 Bias that tracks the passives
===============================

The crossings were run again after the bias block gained its tracking reference
(rufrx block interfaces, section 2) and the blocks were changed to use it: the LA's
common-mode loop amplifier on PMOS inputs with its sense divided to 0.255 vdd and tail
devices three times wider, stage 3's neutralisation at 1.6, the CTLE's branch 7 at
twice its MIM area with its output common mode at 11/14 of vdd and cascodes at
0.18 um, the TIA's sink as one rppd on a servoed foot with a follower level from a
replica PMOS (drawn and extracted), and the slicer's SR latch with pulled-down outputs
and a narrower tail. The run was ``make crossed LANES="ss_cold ss_bcs ff_hot_low"`` on
the work tree of 3e8e25d on 2026-12-22, with the lane, noise and operating-point runs
on the extracted TIA of ``make extracted`` from the same tree and the block benches on
the schematic. Of its 149 checks, 146 passed. No lane was run at ff_wcs. The table
below gives the figures that the earlier sections tracked.

.. table:: Crossed corners with the tracking bias (run of 3e8e25d)

   ======================================== ========== ========== ========== ==========
   figure                                   ss_cold    ff_hot_low ss_bcs     ff_wcs
   ======================================== ========== ========== ========== ==========
   common-gate margin (mV)                  85.0       230.1      72.0       254.8
   least common-gate current at 222 uA (uA) 55.2       58.1       91.2       54.8
   TIA output level (V)                     0.876      0.772      0.849      0.857
   booster load drop (V), budget 0.2        **0.110**  0.403      **0.189**  0.408
   TIA bandwidth, schematic (GHz)           1.219      1.506      1.242      1.666
   CTLE code 0 boost (dB)                   0.471      0.269      0.417      0.292
   CTLE code 7 boost (dB)                   13.14      11.66      11.43      13.77
   trim range (mV)                          66.9       81.7       78.8       76.4
   LA stage 2 peaking (dB)                  0.96       0.10       0.18       0.85
   slicer offset sigma (mV), budget 3       2.59       **3.35**   2.80       2.77
   slicer delay at 5 mV (ps)                547        377        544        306
   bias loop phase margin (deg)             81         84         84         81
   bias outputs not started                 0          0          0          0
   least headroom (mV), extracted TIA       74.8       56.3       56.5       76.6
   input noise (nArms), extracted TIA       421.5      424.5      431.9      396.1
   CTLE code chosen                         5          6          6          no lane
   bit errors, of bits compared             0 of 136   0 of 144   0 of 136   no lane
   eye height (mVppd)                       493.6      270.4      246.6      no lane
   eye width (UI)                           0.750      0.844      0.781      no lane
   model against transistors (%)            1.51       2.40       1.96       no lane
   phase difference (UI)                    0.016      0.031      0.031      no lane
   long-run eye height, model (mVppd)       449.0      267.3      223.8      no lane
   ======================================== ========== ========== ========== ==========

Every row of the specification and every project row is met at the four crossings,
and the trained lane meets every lane row at ss_cold, ss_bcs and ff_hot_low. The least
headroom, which was 51.6, -31.1, -32.6 and 47.6 mV in section 6, is 74.8, 56.3, 56.5
and 76.6 mV. The input noise at ff_hot_low, 453.8 nArms on the schematic in section 6,
is 424.5 nArms on the extracted TIA.

Every loop of the front end also leaves zero. The front-end start-up bench
(``tclsh bench/frontend_startup.tcl -corner CORNER -tia build/layout/tia_lane.spice``,
run by hand at every corner and crossing on the circuits of 3e8e25d) ramps every
supply and ``iref`` from zero in 1 us with the photocurrents at their means and the
clocks held low, and holds 31 nodes of the bias block, the TIA's sink loop and foot
servo, and the CTLE and LA loops to 10 mV of the operating point after 300 us. No node
was off by more than 1 uV at any of the seven corners. The same bench with the tracking
OTA's inputs swapped (the planted bias fault) left 13 nodes off, by up to 880 mV at tt.

Two block budgets are missed in three checks. The booster load keeps 0.110 V at
ss_cold and 0.189 V at ss_bcs against 0.2 V, because its drop is what the supply
leaves above the input level and the common-gate device's gate-source voltage, both
highest at the slow corners. Longer common-gate devices and longer boosters raise it
at ss_cold by 15 to 30 mV at a cost of bandwidth or noise at ss (TIA margin, attempts
3 and 4). The follower level at 0.42 of the supply (commit feb43be) leaves the drop
where it was and puts the TIA's output at 0.760 V at ff_hot_low (TIA bench on the
schematic). The slicer's offset sigma is 3.35 mV at ff_hot_low against 3 mV, after
seven recorded changes (Slicer offset at the crossed corners, attempts 1 to 6). Both
stand in the pending list. With that sigma the offset budget of one trim step and
three sigma of the slicers' balance point grows from 10.3 mV to about 11.0 mV, inside
the specification's 12 mV, and the offset bench was not run at the crossings.

The CTLE's second cut (rufrx datasheet, section 9) was run again at the four crossings
for the figures above that involve it: the TIA's bandwidth with the CTLE as its load,
the CTLE's boost, the least headroom, the input noise and the trained lane. Each is met
except the lane at ss_cold, whose transient found no operating point with the second
cut, and the datasheet's section 9.5 gives them beside those of this section.
