=====================================
rufrx bit-by-bit model
=====================================

1 Design
========

The model follows the lane bit by bit in the time domain, on a grid of UI/64
(6.25 ps). The detector, bond wires, pads, TIA and CTLE are linear at the PRBS mean
operating point, so the CTLE output is a superposition of pulse responses, one for the
victim and one for each aggressor at every CTLE code. The limiting amplifier is a tanh
followed by one pole and a delay, with the trim DAC's voltage added at its input as it
is in the lane. Four slicers, each with its own offset, decide bits ``n mod 4``. Every
parameter comes from the transistor blocks at the corner being modelled, through the
characterisation runs of section 7.

The model is ``rufrx/model.py`` (numpy only). It writes the flip table that the logic
bench uses as its lane, runs the training rule on that table, and makes the long run
whose eye and margin at 1e-12 are reported as model figures.

2 Front end
===========

2.1 Pulse responses
-------------------

Each source sends the trapezoid of one bit, of height ``I_high - I_low``, from
``d`` to ``d + T`` with linear edges of ``t_r = 83.3 ps`` (0 to 100%, 50 ps from 20 to
80%) centred on the bit boundaries. ``T`` is the UI and ``d`` is the source's offset.
Its spectrum is

::

   P(f) = (I_high - I_low) T sinc(f T) sinc(f t_r) exp(-j 2 pi f (d + T/2))

and the pulse response at CTLE code ``c`` is

::

   p(t) = F^-1{ H_c(f) P(f) }

where ``H_c`` is the measured transfer from that lane's photocurrent to the victim's
differential CTLE output. The inverse FFT runs over a record of 256 UI (16384 points),
whose bins are exactly the characterisation's frequency grid (``k / 256 UI``). ``H``
is set to 0 at DC, where the TIA's sink loop and AC-coupled followers make it zero,
and to 0 above the highest measured frequency (25 GHz). A grid of a different spacing
is interpolated linearly in real and imaginary parts.

The record starts 2 UI before its bit, so that the first half of the leading edge and
any ringing ahead of it do not wrap round to the end. Because ``H(0) = 0`` the record
has zero mean. The sink loop's recovery (below 100 kHz) lasts far longer than 256 UI,
so it appears in the record as a constant of about ``-p_peak / 256``. That constant,
read as the mean of the record's last 16 UI, is taken off, which treats the recovery
as lasting for ever. Over a PRBS the recovery averages out, so this matches the lane
bench, whose runs are far shorter than the loop's time constant.

2.2 CTLE output
---------------

The CTLE output for the bits ``b_n`` of every lane ``l`` is

::

   x(t) = x_0,c + sum_l sum_n (b_l,n - m_l) p_l,c(t - n T)

where ``m_l`` is the fraction of ones in a whole period of that lane's PRBS (64/127,
256/511, 16384/32767) and ``x_0,c`` is the DC differential CTLE output at the PRBS mean.
The sum starts at ``n = 0`` with every source at its mean before it, as in the lane
bench, and after the last bit each source holds its level. The sources are those of
the lane bench, listed below.

.. table:: Sources

   ============= ======== ======== ================ ===============
   lane          PRBS     seed     current          offset ``d``
   ============= ======== ======== ================ ===============
   victim        7        0x01     2.2 to 22.2 uA   0
   aggressor A   9        0x0A5    22 to 222 uA     0.37 UI
   aggressor B   15       0x3C1D   22 to 222 uA     0.71 UI
   ============= ======== ======== ================ ===============

3 Limiter and trim
==================

The slicer input is

::

   u(t) = A tanh( G (x(t) + v_trim(k) + v_os) / A )
   y(t) = (h_p * u)(t - tau)

where ``h_p`` is one pole at ``f_p``. On the grid the pole is applied as the
convolution with its exact impulse response for an input that is linear between
points,

::

   a = exp(-dt / tau_p),   tau_p = 1 / (2 pi f_p)
   b0 = 1 - (tau_p / dt)(1 - a),   b1 = (tau_p / dt)(1 - a) - a
   h[0] = b0,   h[k] = a^(k-1) (a b0 + b1)   for k >= 1

cut where ``a^k`` falls below 1e-12. Its sum is 1. Before ``t = 0`` the input is held
at ``x_0,c``. The delay ``tau`` is a shift of the time axis, and ``y`` between grid
points is interpolated linearly. The trim DAC is offset binary about its reference
code 256 (bit 8 alone),

::

   v_trim(k) = sum_b w_b k_b - w_8

with the bit weights ``w_b`` referred to the LA input. The gain of the limiter to a
small, slow signal at its input is

::

   dy/dv (t) = (h_p * G (1 - tanh^2( G (x + v_trim + v_os) / A )))(t - tau)

and it sets the noise at the slicer in section 6.

4 Slicers and eye
=================

Slicer ``k = n mod 4`` decides bit ``n`` as 1 when ``y`` at its sampling instant exceeds
its offset ``o_k``. The inner eye height and width at the slicer input are found as in
the lane bench, with the same function and over the same delays (0 to 6 UI after the
bit's start at the source, in steps of UI/64, bits from 36 on): the height at a delay
is the lowest 1 less the highest 0, the best phase has the largest height, and the
width is the run of open delays around it. At each end of the run the edge is placed
where the height, taken as linear between the last open delay and the next shut one,
crosses zero, so a width is not rounded to whole steps. The eye centre is the middle
of the run of open delays.
The slicer offsets do not enter the eye.

The clock phase that the lane bench applies to ``clk0`` puts slicer 0's decision on
bit 0's eye centre,

::

   phase = (t_centre - t_buffer) mod 4T

where ``t_buffer`` is the delay from a clock pin to the slicer's internal clock.

5 Flip table
============

The flip table gives, for each CTLE code and each of 4064 received bits, the trim code
from which the decision on that bit is 1. It is computed from a run of 36 + 4064 bits
(and the held bits after them) with both aggressors. Table bit ``n`` is sent bit
``36 + n``, decided by slicer ``n mod 4``.

Clock recovery is outside the lane and the bench places the clock phases at the eye
centre. Each CTLE code's slicers therefore sample about that code's own eye centre at
trim code 256, as a clock recovery that follows the eye would. The lane bench places
its clocks at the eye centre of the codes that training chose, found by a second model
run at those codes.

Each decision is taken at three instants, the eye centre and 0.13 UI either side of it.
A sent 1 counts as 1 only where it is 1 at all three, and a sent 0 as 0 only where it
is 0 at all three. A code's span in trim codes then holds only offsets at which its eye
is open over 0.26 UI. Without the window the boost search judges height alone, and at ss
it chose code 6, whose eye was 202 mVppd high but 0.48 UI wide, over code 5 at
179 mVppd and 0.64 UI (spans 78 and 69 against a margin of 4, an earlier design). The
window stands for the clock recovery's dither and the bench's placement error, and for
the model's eye being wider than the transistors' (section 10.2).

The window was 0.1 UI until the lane with the extracted TIA and the tracking bias kept
code 6 at ss, whose model eye is 0.641 UI wide against 0.766 UI at code 5 (spans 98 and
92), and the transistor lane's eye was 0.656 UI wide there. The model's eye is up to
0.063 UI wider than the transistors', so the window was widened by about half of that
on each side. With 0.13 UI the spans at ss are 88 and 85 and code 5 is kept, and the
codes at tt and ff stay 5 and 6 (model runs on the characterisations of the lane benches
of commit fad19d1). The ss lane at code 5 and trim code 257 gave 294.0 mVppd and
0.781 UI with no errors, and the model's margin at 1e-12 went from 52.75 to 51.43 mV
(lane bench at ss on the working tree of 85d6e7c with this window, extracted TIA).

Because ``tanh`` and ``h_p`` are both increasing, ``y`` at every instant rises with
the trim voltage, and each decision is 1 exactly above one voltage ``v*_n``. This
voltage is found by 48 bisections over the DAC's range, using the ``u`` samples within
the pole's kernel ahead of the instant, so every bit is solved with the whole limiter
and its history. The flip code is the lowest code from which every higher code has
``v_trim > v*_n``

::

   flip_c[n] = min{ k : v_trim(j) > v*_n for all j >= k }

which is 0 for a bit that is 1 at every code and 512 for one that never is. With a
monotonic DAC this is exact. Bits that would also be 1 at some code below their flip
code (a DAC step that goes down) are counted and printed as ``table_inexact_bits``.

6 Long run and margin at 1e-12
==============================

The long run holds 32768 bits by default, with both aggressors, at the codes that
training found on the model's own table (or codes given on the command line). The eye
is measured as in section 4 over bits 36 onwards. The margin of bit ``n`` at a delay is

::

   M_n = (2 b_n - 1)(y_n - o_k) - s - Q sigma_n
   sigma_n^2 = (sigma_x dy/dv)^2 + (sigma_t dy/dt)^2

with ``Q = 7.034`` for a bit error rate of 1e-12, ``s`` the slicer's sensitivity,
``sigma_x`` the CTLE output noise from the noise run of that code (or the nearest code
measured, the higher on a tie) and ``sigma_t = 1 ps`` of assumed clock jitter. The
least ``M_n`` over the bits is taken at every delay of the eye, and the margin at 1e-12
is its largest value. The figure is an estimate from the model, with the noise and
jitter that it assumes printed beside it, and proves no error rate.

7 Parameters
============

Every parameter is read from the characterisation of the corner, which is made from
the transistor blocks through the same netlist as the lane bench. The table below
lists them.

.. table:: Model parameters

   ====================== ============== =====================================================
   parameter              symbol         source
   ====================== ============== =====================================================
   front-end transfer     ``H_c(f)``     AC analyses of the front end with the bench detector,
                                         bond wires, pads and both aggressor lanes at their
                                         PRBS means, each source in turn, every CTLE code
   front-end offset       ``x_0,c``      operating point at the PRBS mean, every CTLE code
   CTLE output noise      ``sigma_x``    noise analysis, 1 MHz to 1.75 GHz
   limiter                ``G, A, f_p,   least-squares fit to a transient of the LA loaded by
                          tau``          the four slicers, over its groups from 4 to 64 mVppd
   LA input offset        ``v_os``       operating point at trim code 256
   trim weights           ``w_0..w_8``   operating points of each trim bit, referred to the
                                         LA input
   slicer offsets         ``o_0..o_3``   clocked transient of the slicers with small inputs
   slicer sensitivity     ``s``          the same run
   clock buffer delay     ``t_buffer``   the same run
   clock jitter           ``sigma_t``    assumed, 1 ps rms
   ====================== ============== =====================================================

The characterisation file is checked before use. A missing key, a list of the wrong
length, a value that is not a finite number, a frequency grid that is not
``k * df`` from ``k = 1`` or stops below 25 GHz, or a UI other than 400 ps stops the
model with a message and a non-zero exit.

8 Commands
==========

``python3 -m rufrx.model run CHAR.json --dir DIR`` writes ``DIR/table.tab``, trains on
it with the training rule in Python, makes the long run at the codes found and prints
its figures. ``--boost C --trim T`` gives the codes instead, ``--bits`` sets the length
of the long run, and ``--plot PNG`` draws the margin scan of section 6 (it needs
matplotlib). The figures printed are listed below.

.. table:: Figures of ``run``

   ========================================= ====================================================
   figure                                    meaning
   ========================================= ====================================================
   ``code<c>_eye_height_mv``                 eye height of each CTLE code at trim code 256 in the
                                             table's run
   ``code<c>_eye_width_ui``                  eye width of the same
   ``table_inexact_bits``                    bits that the table cannot hold exactly (section 5)
   ``pulse_tail_pct``                        largest spread of any pulse record over its last
                                             16 UI, in percent of its peak (section 2.1)
   ``calibrated_trim``, ``code<c>_span``     training on the table
   ``flag_<name>``                           flags of the training on the table
   ``boost_code``, ``trim_code``             codes of the long run
   ``eye_height_mv``, ``eye_width_ui``       inner eye at the slicer input over the long run
   ``eye_centre_ns``                         eye centre, from the start of a bit at the source
   ``clock_phase_ns``                        ``clk0`` pin delay that centres slicer 0 on bit 0
   ``margin_1e12_mv``, ``margin_phase_ui``   margin at 1e-12 and the delay where it is largest
   ``model_noise_mv_rms``                    CTLE output noise assumed
   ``model_noise_code``                      CTLE code of that noise run
   ``model_jitter_ps_rms``                   clock jitter assumed
   ``model_sensitivity_mv``                  slicer sensitivity assumed
   ``model_cpu_s``                           CPU time of the model
   ========================================= ====================================================

``python3 -m rufrx.model compare CHAR.json LANE_TABLE --boost C --trim T --bits 320``
runs the model on the bits of a transistor lane run at the same codes, measures the
lane's eye from its waveform table as the lane bench does, and prints
``model_eye_height_mv``, ``lane_eye_height_mv``, ``model_error_pct``
(``100 |model - lane| / lane``), the eye widths, ``model_phase_ui`` and
``lane_phase_ui`` (each eye's best phase), ``phase_difference_ui`` and
``centre_difference_ui``. Model and transistor eyes are compared each at its own best
phase over the same bits.

9 Limits of the model
=====================

The model leaves out the following, so its figures can differ from the transistors.

- Device noise in the transient. The noise enters only the margin estimate, as a
  Gaussian of the measured rms at the CTLE output.
- Nonlinearity ahead of the LA. The TIA and CTLE are linear about the PRBS mean, so
  the aggressors' large swings do not shift their operating points.
- LA nonlinearity beyond one tanh, and any change of the LA's bandwidth with level.
- Slicer kickback, hysteresis and regeneration time. A slicer decides by sign, and
  its sensitivity enters only the margin. In the LA runs the clocked slicers pull the
  LA output toward zero once a UI, by 15 to 18% of its mean at 0.24 to 0.36 UI after
  the clock pin's edge, which is after the slicer has sampled. This is most of the
  limiter fit's residual (a fit with a periodic gain beside it leaves 15.5 mVrms at ff,
  over all groups). The later LA stages, under the slicers' load, delay some
  transitions more than one tanh and pole do, and with the kickback this makes the
  model's eye 0.016 to 0.063 UI wider (section 10.2).
- The sink loop's recovery beyond the record (section 2.1), and supply and substrate
  coupling between lanes, which the AC analyses do not see.
- Clock jitter in the eye. Jitter enters only the margin, at 1 ps rms.

10 Results
==========

The figures below come from the model, on the characterisation of the schematic at each
corner (the third-cut CTLE, a table run of 36 + 4064 bits and a long run of 32768 bits,
both with both aggressors). The characterisation runs are those of the sign-off run of
commit c0d4722, reduced with the limiter fit of section 11.2, and the model was run on
them with ``python3 -m rufrx.model run``, as the model bench
(``tclsh bench/lane.tcl -corner C -stop model``) runs it. The codes are those that the
training rule found on the model's own table, and the logic in Icarus finds the same
codes on the same tables (``tclsh bench/logic.tcl -table``).

.. table:: Long run at the codes found by training, model

   ============================ ========= ========= =========
   figure                       tt        ss        ff
   ============================ ========= ========= =========
   CTLE code, trim code         5, 257    5, 256    6, 257
   eye height (mVppd)           344       174       542
   eye width (UI)               0.80      0.63      0.83
   eye centre (ns)              0.706     0.784     0.631
   clock phase (ns)             0.647     0.710     0.582
   margin at 1e-12 (mV)         88        8         173
   CTLE output noise (mV rms)   1.07      1.21      1.12
   slicer sensitivity (mV)      1.5       1.0       1.5
   model CPU time (s)           54        51        54
   ============================ ========= ========= =========

The margin assumes the CTLE output noise of the chosen code at each corner and 1 ps rms
of clock jitter. At ss it is 8 mV, where the limiter fitted over all seven groups gave
-1 mV. The eye of each CTLE code at trim code 256 over the table's 4064 bits, and the span of
error-free trim codes that training measured on the table, are given below.

.. table:: Eye height (mVppd), eye width (UI) and span (trim codes) of each CTLE code, model

   ====== ======================= ======================= =======================
   code   tt                      ss                      ff
   ====== ======================= ======================= =======================
   0      99, 0.62, 29            16, 0.30, 3             181, 0.72, 53
   1      128, 0.67, 39           41, 0.45, 12            208, 0.75, 62
   2      171, 0.73, 53           77, 0.58, 23            248, 0.80, 77
   3      226, 0.78, 71           122, 0.67, 39           301, 0.84, 95
   4      287, 0.84, 93           154, 0.70, 50           360, 0.88, 115
   5      346, 0.80, 119          179, 0.64, 62           455, 0.92, 148
   6      403, 0.69, 108          202, 0.48, 56           547, 0.83, 156
   7      361, 0.48, 75           117, 0.25, 10           517, 0.67, 131
   ====== ======================= ======================= =======================

The span follows the eye height more than the width. With the decisions taken over
0.1 UI either side of the centre, the window of that run (section 5), code 5 was kept
at ss with a span of 62 against 56 at code 6, whose eye was 0.48 UI wide. At ff code 6
was kept, with a span of 156 against 148, and its eye was 0.83 UI wide.

10.1 Model against the transistors
----------------------------------

The model's eye is compared with the transistors' by ``compare`` (section 8) on the lane
waveforms of the same sign-off run, each eye at its own best phase over bits 36 to 313.
The transistor lane ran with its clocks placed by the model as it was before the fit of
section 11.2. The figures are given below.

.. table:: Model against the transistor lane, sign-off run of commit c0d4722

   ============================ ========= ========= =========
   figure                       tt        ss        ff
   ============================ ========= ========= =========
   CTLE code, trim code         5, 257    5, 256    6, 257
   eye height, model (mVppd)    369       212       557
   eye height, lane (mVppd)     379       212       547
   model error (%)              2.5       0.0       1.8
   eye width, model (UI)        0.83      0.69      0.84
   eye width, lane (UI)         0.77      0.61      0.81
   best phase, model (UI)       1.750     1.969     1.531
   best phase, lane (UI)        1.750     1.953     1.484
   phase difference (UI)        0.000     0.016     0.047
   centre difference (UI)       0.000     0.008     0.016
   ============================ ========= ========= =========

At ff the transistors' eye peaks 0.12 UI before its centre, because the CTLE output eye
itself peaks early (0.22 UI before its centre, in a rerun of the ff lane deck with the
CTLE output probed, where the model's CTLE output matched the transistors' to 0.15 mVrms).
A limiter pole set too low smooths that peak away and moves the best phase toward the
centre. Fitted over all seven groups, the pole was held down to 1.53 GHz at ff by the
slow edges of the hard-limited groups, against 1.65 GHz over the groups up to 64 mVppd.
With the limiter fitted over all seven groups the model's figures were
355, 197 and 559 mVppd (errors 6.1, 7.0 and 2.1%) and the phase differences 0.016,
0.016 and 0.063 UI. At ff the phase difference now lies one step of the phase grid
(UI/64) inside the project's 0.05 UI.

10.2 Eye width against the transistors
--------------------------------------

The model's eye is wider than the transistors' on the same bits and codes, while the
heights agree within 3%. The figures below were printed by ``compare`` in lane benches
of commit fad19d1 (``tclsh bench/lane.tcl -corner C -tia build/layout/tia_lane.spice``,
schematic blocks with the extracted TIA, 22 December 2026). The open span gives the
first and last delay at which the eye is open.

.. table:: Eye width of the model and the transistor lane, lane benches of commit fad19d1

   ============================ ============== ============== ==============
   figure                       tt             ss             ff
   ============================ ============== ============== ==============
   CTLE code, trim code         5, 257         6, 256         6, 256
   eye height, model (mVppd)    427.80         356.08         574.15
   eye height, lane (mVppd)     427.68         346.90         566.47
   eye width, model (UI)        0.891          0.719          0.891
   eye width, lane (UI)         0.859          0.656          0.875
   open span, model (UI)        1.328 to 2.203 1.609 to 2.312 1.141 to 2.016
   open span, lane (UI)         1.359 to 2.203 1.641 to 2.281 1.172 to 2.031
   ============================ ============== ============== ==============

The ss lane deck was run again with the CTLE output and the outputs of LA stages 1 and 2
written as well, and the eye was measured at each node as the lane bench measures it.
The model's CTLE output and the transistors' have the same eye, and LA stage 1 keeps
its width. The width is lost in stages 2 and 3.

.. table:: Eye along the LA at ss, the ss lane deck with its inner nodes written

   ============================ ============ ========== ================
   node                         height (mV)  width (UI) open span (UI)
   ============================ ============ ========== ================
   CTLE output, model           46.81        0.719      1.109 to 1.812
   CTLE output, lane            46.35        0.719      1.109 to 1.812
   LA stage 1 output, lane      83.86        0.719      1.219 to 1.922
   LA stage 2 output, lane      185.24       0.656      1.422 to 2.062
   LA output, lane              346.90       0.656      1.641 to 2.281
   LA output, model             356.08       0.719      1.609 to 2.312
   ============================ ============ ========== ================

The slicers kick back into the LA. A tanh-and-pole fit of the whole LA on that run's
own CTLE and LA output waveforms leaves 21.4 mVrms, and its residual, folded on the UI,
pulls the output toward zero by up to 37 mV from 0.03 to 0.3 UI after each bit
boundary. That is 0.08 to 0.35 UI after a slicer's internal clock edge, once its
decision is taken. With the four slicers behind ideal unity buffers and the LA loaded
by a fixed 150 fF a side (an analysis deck only), the residual fell to 5.3 mVrms with
no phase holding more than 4 mV of it, and the lane's eye was 372.6 mVppd and 0.688 UI
wide. That deck also lightened the load, however. A replay of LA stages 2 and 3 from the
same lane with a fixed 300 fF a side, about the slicers' mean input capacitance, was
open only about 4 ps longer than with the clocked slicers (rufrx slicer kickback,
attempt 1). The kickback and the slicers' changing load therefore cost about 0.01 UI
at ss, and most of the difference is a delay of the later stages under the slicers'
load that depends on the data, which a fit of the same form on the lane's waveforms does
not reproduce (0.719 UI from one tanh and pole, 0.703 UI from three in cascade). It shows
as the early end of the eye, 0.031 UI late at every corner, while at ff the lane's late
end lies one step beyond the model's.

Three changes to the model were tried at ss on these runs, and none is kept.

.. table:: Changes to the limiter tried against the ss lane, schematic

   ====================================================== ============ ============
   change                                                 width (UI)   difference
   ====================================================== ============ ============
   none (one tanh and pole, characterisation's LA run)    0.719        0.063
   a pole before the tanh as well, fitted on the          0.703        0.047
   characterisation's LA run (2.20 and 2.24 GHz, 68.6 ps,
   12.35 against 13.89 mVrms)
   three stages of tanh and pole, each fitted on the      0.719        0.063
   lane's own waveforms of its input and output
   the folded pull of the slicers added to the output     0.688        0.031
   at its phase in the UI (a measure, not a model)
   ====================================================== ============ ============

The pole before the tanh also gave 0.875 UI at tt, 0.016 from the lane. The stage 2 fit
of the cascade is linear (gain 2.25, pole 17.9 GHz, delay 61.8 ps) and leaves
6.3 mVrms, most of it at the slicers' phase. The pull of the last row was measured on
the lane it is compared with, and only the late end of the eye moved, so it stands as
a measure of the kickback's share, not as a model. A model of the kickback needs the
slicers' clock phase, which each CTLE code's table run sets at that code's own eye
centre, and a characterisation run that records it. With the phase window of section 5
at 0.13 UI, training keeps code 5 at ss, and the CI run of c2a1f64 printed differences
of 0.031, 0.047 and 0.016 UI at tt, ss and ff (``width_difference_ui``, model eye 0.891,
0.828 and 0.891 UI against 0.859, 0.781 and 0.875).

Those widths counted whole steps of UI/64, 0.0156 UI, so a difference under the
project's 0.03 UI could only be one step. The edges are now interpolated as section 4
gives. ``compare`` on the lane waveforms and characterisations of the clean-clone CI run
of a1defe8 (the same circuits and figures as c2a1f64) then gives 0.0299, 0.0443 and
0.0199 UI at tt, ss and ff (model eye 0.890, 0.827 and 0.896 UI against 0.860, 0.782 and
0.876). The rounding took about one step off or on at each corner, and the miss at ss
is the delay of LA stages 2 and 3 above, not the measure. The width rows take this
measure.

The width lost in stage 2 is a circuit matter. Stage 2 was one unit driving stage 3's
three units and their neutralisation, so its output moved slowly enough that where it
crossed zero depended on the bits before. With stage 2 at two units (``scale=2`` in
``spice/la.sp``, 0.66 mA more at tt in the energy split of the datasheet, section 4) the lane benches of the tree of 3a602ac with that change (``tclsh
bench/lane.tcl -corner C -tia build/layout/tia_lane.spice``, extracted TIA) gave the
figures below, and the LA change is kept.

.. table:: Eye width with LA stage 2 at two units, lane benches on 3a602ac with that change

   ===================================== ========== ========== ==========
   figure                                tt         ss         ff
   ===================================== ========== ========== ==========
   CTLE code, trim code                  5, 257     6, 256     6, 256
   eye height, lane (mVppd)              420.48     351.24     573.90
   eye width, model (UI)                 0.892      0.712      0.896
   eye width, lane (UI)                  0.879      0.687      0.888
   width difference (UI)                 0.012      0.025      0.008
   long-run eye width, model (UI)        0.866      0.629      0.884
   long-run width less difference (UI)   0.854      0.604      0.876
   energy (pJ/bit)                       5.217      4.219      6.496
   ===================================== ========== ========== ==========

At ss the search now keeps code 6, whose long-run eye is taller (301.3 against
261.8 mVppd at code 5) and narrower (0.629 against 0.768 UI), so the long-run width
row is met there with 0.004 UI to spare.

11 Characterisation
===================

The lane model takes every block parameter from ngspice runs of the transistor blocks
at the corner being judged. Five decks are written and run by ``characterise DIR``
(``bench/lib/characterise.tcl``), which reads the same header, cell netlist and bench
parts as the lane bench, so the model sees exactly the circuit that carries the PRBS.
The results are reduced by ``python3 -m rufrx.characterise`` and written to
``DIR/characterisation.json``. By hand, one corner is run with
``tclsh bench/characterise.tcl -corner tt -dir build/char/tt``, which prints the main
figures and ``characterise_cpu_s``.

Every figure below comes from the schematic. No mismatch is applied, so offsets are
systematic and small.

11.1 Runs
---------

The five runs, their sources and their loads are listed below. Every deck file and
result in the run folder starts with ``char_``.

.. table:: Characterisation runs

   ============ ============================== ================================ =============================
   run          source                         load                             analyses
   ============ ============================== ================================ =============================
   operating    every photocurrent at its PRBS as front end                       op at code 0 by gmin stepping,
   point        mean                                                            every vector written as ASCII
                                                                                raw file, sparse solver
   front end    1 mA AC on one photocurrent    victim LA, four slicers in       per CTLE code: three AC sweeps,
                at a time, every photocurrent  reset (clocks low), 8 fF on each each started from the operating
                at its PRBS mean               slicer output                    point, KLU
   noise        as front end                   as front end                     per CTLE code: ``.noise``,
                                                                                sparse solver
   LA           PWL through 480 Ohm (``rppd``  four slicers clocked at 625 MHz  AC at 1 MHz, op with each trim
                as the CTLE load) and 10 fF a  through 100 Ohm, 83 ps ramps     bit flipped, transient of
                side, at 10/13 of vdd                                           25.6 ns with steps up to 10 ps
   slicer       DC level a cycle through       slicer 0, 8 fF on q, clocked as  transient of 41 ns with steps
                290 Ohm (three ``rppd`` units  in the lane                      up to 5 ps
                as the LA's last stage), at
                0.76 vdd
   ============ ============================== ================================ =============================

The front-end run is the lane's own front-end deck, with detectors, bond wires, both
aggressor lanes, the lane supplies, the 50 uA reference and the victim's bias block.
The boost pins are moved to sources, so the eight codes and three sources share one
ngspice session. The output is ``v(ctle_outp) - v(ctle_outn)`` inside the victim's
``afe``, loaded by the LA as in the lane. The model's frequency grid is f_k = k df with
df = 1/(256 UI) = 9.765625 MHz and k = 1 to 2560, which ends at 25 GHz.

Every AC and noise analysis of ngspice starts with an operating point of its own,
and direct Newton iteration fails on this deck, so each one would take about 560
iterations of gmin stepping. The operating-point run therefore solves the front end
once, by gmin stepping straight away (``option noopiter``, since the direct iterations
only fail), and ``python3 -m rufrx.characterise nodeset`` turns its node voltages into
``.nodeset`` lines that the front-end and noise decks include. Device-internal nodes,
the transistors' thermal nodes (``dt``, at zero) and branch currents are left out, and
so are the nodes that a top-level voltage source holds to ground (supplies, boost pins,
photocurrent nodes and clock drives). KLU can hold a nodeset only at a node whose
diagonal element exists, and a node driven by nothing but a voltage source has none,
so the front-end deck runs on KLU with these nodes left out. Each later operating
point then converges in about six iterations to the same solution. ngspice runs no
``.noise`` under KLU, so the noise deck keeps the sparse solver. Each AC sweep keeps
its operating point (``option keepopinfo``), and that of the first sweep of a code
gives the code's offset.

Each source is swept once a code, by ``ac dec 80`` from df to 26 GHz (275 points,
the last stretched onto 26 GHz by ngspice). ``fill`` takes the response onto the
2560 bins: the delay of the phase at 2 GHz is taken out, the log magnitude and the
remaining phase are interpolated by natural cubic splines in log frequency, and the
delay is put back. The remaining phase must turn by less than pi/2 between points
wherever the magnitude is above 1% of its peak, else the characterisation stops. At
80 points a decade it turned by at most 0.92 rad on the design at tt and ss and by
0.98 rad on the planted CTLE degeneration fault (ss), where 50 points a decade would
reach 1.59 rad on that fault (the sweeps of the CI run of 5dfd584, resampled). Against
sweeps computed on all 2560 bins (typical corner, extracted TIA, 21 December 2026),
the pulse response moved by at most 0.00005 mV for the victim and 0.0004 mV for an
aggressor at any time and code, where the linear fill of 100 points a decade had
moved it by 0.0046 mV and 0.0017 mV. With the fault, the model's eye at ss came out at
90.72 mVppd and its margin at 1e-12 at -9.09 mV, both as before these changes (commit
a43cdce), so the eye row still catches it.

The LA run uses ``la`` with its trim DAC at code 256 and the lane's bias block, whose
TIA and CTLE outputs are sunk in copies of those blocks' bias diodes. The transient
carries PRBS7 in groups of 12 bits at 4, 8, 16, 32 and 64 mVppd after 4 bits at zero,
with 83 ps edges, and the fit uses all of it (section 11.2). Its operating points go
straight to gmin stepping as in the operating-point run, and the AC run keeps its own
for the offset.

The slicer run drives slicer 0 with a sequence of levels. After a lead decision at
-5 mV, each level L of 3, 2, 1.5, 1, 0.5 and 0.1 mV is applied as +L, +L, -L, -L, so
every level follows a decision of either sign. The input moves 100 ps after each
falling clock edge. The four slicers are the same subcircuit with the same drive and
load, so slicer 0 stands for all four. When all four ran, each on its own clock
phase, their offsets differed by 0.25 uV at tt and 0.02 uV at ss (``signoff sim`` of
the model bench, 21 December 2026) and by 1.7 uV at ff (CI run of 5dfd584), as their
time steps differed.

11.2 Reduction
--------------

The parameters are taken from the runs as follows.

.. table:: Parameters and their reduction

   ==================================== ==================================================================
   parameter                            reduction
   ==================================== ==================================================================
   ``frontend.<lane>.<code>``           complex response in V/A, 1000 times the output for 1 V of AC on
                                        the detector's ``photo`` node, which reads volts as milliamps
   ``frontend.offset_v``                DC differential CTLE output at the PRBS mean, per code
   ``frontend.noise_rms_v``             ``onoise_total`` at the CTLE output, 1 MHz to 1.75 GHz,
                                        20 points a decade, per code
   ``limiter.gain``, ``swing_v``,       least squares of delay(pole(A tanh(G (x + o) / A))) on the
   ``pole_hz``, ``delay_s``             differential LA pins, resampled to 1 ps, from 2 ns to the end
                                        of the pattern (``limiter.fit_stop_s``, 25.6 ns)
   ``limiter.offset_v``                 LA output at zero input over its 1 MHz gain, held in the fit
   ``limiter.fit_rms_v``                rms of the fit residual
   ``trim.bit_weight_v``                change of the first-stage output when the bit is flipped from
                                        code 256, over the first stage's 1 MHz gain
   ``slicer.offset_v``                  input at which the latch difference, taken when the latch
                                        common mode falls to 0.55 vdd, is zero, fitted with a term for
                                        the previous decision over levels up to 1.5 mV, slicer 0's
                                        value given to all four
   ``slicer.sensitivity_v``             smallest tested level at and above which the slicer's ``q``
                                        is right at the falling clock edge (where the demux samples it)
                                        for both signs after either decision
   ``slicer.buffer_delay_s``            clock pin to ``clki``, both rising through vdd/2, mean of all
                                        edges
   ==================================== ==================================================================

The pattern ends with the 64 mVppd group. At the codes that training chooses, the CTLE
output stays within 41 mV of its mean at every corner (model), so the 128 and 200 mVppd
groups that the pattern once carried, where the LA limits hard, lay beyond anything the
lane carries. Fitted over all seven groups, those two groups set most of the residual,
and the fit traded the shape at the lane's level for the shape at theirs. The model's ff
eye then came out flatter on top than the transistors', with its best phase 0.063 UI
late (section 10.1). Once the fit stopped after the 64 mVppd group, the last two groups
were simulated for nothing, and they were dropped.

The sign conventions are those of the lane. More victim light gives a positive
``outp - outn``. A set trim bit raises ``outp - outn``, so its weight is positive, and
v_trim(code) is the sum of the set bits' weights less the weight of bit 8. A slicer
decides 1 when its input plus ``offset_v`` is positive, and the LA's ``offset_v`` is
added to its input in the same way.

Each response is checked before it is written. Its pulse response, taken with every
second bin (a 128 UI window), must keep its peak within 1%, and the last tenth of the
256 UI window must hold less than 1% of the peak. A run that fails this check, a
missing vector or figure, or an unreadable table stops the characterisation.

11.3 Results
------------

The figures below were printed by ``tclsh bench/characterise.tcl`` at each corner
(schematic). Pulse peaks are signed, for one UI of 20 uA on the victim or 200 uA on
one aggressor, at the CTLE output.

.. table:: Characterisation at the three corners (schematic)

   ====================================== ========= ========= =========
   figure                                 tt        ss        ff
   ====================================== ========= ========= =========
   victim pulse peak, code 0 (mV)         36.0      33.9      35.4
   victim pulse peak, code 2 (mV)         40.0      38.5      38.1
   victim pulse peak, code 4 (mV)         46.4      45.6      42.9
   victim pulse peak, code 7 (mV)         89.3      87.4      81.4
   aggressor pulse peak, code 2 (mV)      -2.92     3.44      -2.28
   aggressor pulse peak, code 4 (mV)      -4.04     -4.56     -3.05
   aggressor pulse peak, code 7 (mV)      -9.19     -10.27    -6.99
   CTLE output offset, any code (uV)      0.1       0.0       0.2
   CTLE output noise, code 2 (uVrms)      777       857       670
   CTLE output noise, code 4 (uVrms)      932       1046      774
   limiter G                              12.12     9.36      15.23
   limiter small-signal gain at 1 MHz     11.51     8.84      14.62
   limiter A (mV)                         602       522       677
   limiter pole (GHz)                     1.64      1.60      1.65
   limiter delay (ps)                     98.7      113.5     87.4
   limiter fit error (mVrms)              17.4      14.9      18.6
   LA offset at code 256 (uV)             -36       -43       -33
   trim bit 0 weight (mV)                 0.244     0.293     0.206
   trim bit 8 weight (mV)                 60.9      73.0      51.6
   slicer offset, all four (uV)           -33       -36       -20
   slicer sensitivity (mV)                1.5       1.0       1.5
   clock buffer delay (ps)                59.6      74.8      48.9
   ====================================== ========= ========= =========

The limiter rows come from the LA runs of the sign-off run of commit c0d4722 (lane
bench), reduced again with the fit of section 11.2. Over all seven groups the same runs
gave G of 12.29, 9.47 and 15.47, poles of 1.44, 1.36 and 1.53 GHz and delays of 91.3,
103.4 and 83.7 ps.

Aggressors A and B give the same response to four digits, because the bond wires are
symmetric about the victim. The pulse-response check left at most 0.02% of the peak in
the tail and changed the peak by at most 0.006% at every corner. The CTLE output sits
at 0.924 V (tt), 0.877 V (ss) and 0.971 V (ff).

11.4 Slicer memory
------------------

Each slicer's decision depends on its previous one, and the dependence opposes a
repeat. At tt and ff a level of 1 mV after a decision of the same sign is resolved
wrongly for a negative input and rightly for a positive one, and 0.5 mV is resolved
wrongly after the same decision for either sign. At ss the same happens from 0.5 mV
down. After a 1 the threshold therefore lies between +0.5 and +1 mV at tt, and after
a 0 between -1.5 and -1 mV. ``slicer.sensitivity_v`` covers this memory, but it is
quantised to the tested levels. The latch-difference fit of ``slicer.offset_v`` sees
the same memory as a term of about -1.6 mV (tt) early in the regeneration, which is
why the offset is fitted with that term. From the decisions alone, the offset lies
between -0.5 and 0 mV at tt, which holds the fitted -33 uV.

11.5 Not covered
----------------

The TIA bandwidth is not printed by these runs. Mismatch, device noise in transient
and clock jitter are not part of the characterisation. The noise figure is the output
noise of the front end alone and is not referred to the input here.

11.6 Cost
---------

The characterisation runs at the start of every lane, model and overload bench, 13 times
in a sign-off (the lane and model benches and the model benches of the two planted
faults of section 12 at three corners each, and the overload bench at ss). Its cost by
run is given below, from ``signoff sim signoff/rufrx.toml model`` on 21 December 2026
with the extracted TIA, before the changes of this section (commit a43cdce) and after
them. Other simulations shared the machine, and the same unchanged run varied by up to a
third in CPU time from one bench run to the next. The CTLE degeneration fault's model
bench at ss cost 209.0 CPU s in characterisation before and 114.6 s after.

.. table:: CPU seconds of the characterisation runs

   ================== ======== ======== ======== ========
   run                tt,      tt,      ss,      ss,
                      before   after    before   after
   ================== ======== ======== ======== ========
   operating point    15.1     9.6      11.7     7.9
   front end          114.2    37.5     113.2    35.7
   noise              19.6     18.8     23.1     20.8
   LA                 55.6     22.9     43.6     24.9
   slicer             32.6     4.2      21.4     6.0
   total              236.9    92.9     213.1    95.3
   ================== ======== ======== ======== ========

The decks of commit d44d013 were run alone at tt with ``rusage`` after each analysis
to find where the time went. Each operating point of the front-end deck cost 1.5 to
2.1 s, nearly all of it in the first few iterations, while the nodesets were held
(about 0.2 s an iteration against 0.011 s for a free one), so its 32 operating points
took about 59 s. Its 24 sweeps of 343 points took about 58 s, 7.9 ms a point on the
sparse solver, of which 4.3 ms was the complex factorisation. The LA transient took
47.6 s for 8783 time points, nine tenths of it in device evaluation, over 35.2 ns of
which the fit read 25.6 ns, and its 12 operating points went through about 100 failing
direct iterations each before gmin stepping. The slicer transient of four slicers took
28.6 s. Each of the three front-end decks spends about 5 s reading the netlist.

The changes and their measured effect at tt are listed below. The first row was run
on commit e4d043a, whose clocks were pulse sources, against that commit. The second
row holds the first two changes on a43cdce, against a43cdce, and each later row adds
one change to the row above.

.. table:: Changes to the characterisation, typical corner

   ===================================== ============ ===================================
   change                                CPU, total   figures moved
   ===================================== ============ ===================================
   offsets from the operating points of  242 s, 234 s none
   the AC sweeps (``keepopinfo``), noise
   in the AC deck's session
   gmin stepping without direct          237 s, 192 s none
   iterations; no nodesets on thermal
   nodes
   50 points a decade, cubic fill        192 s, 170 s pulse peaks 0.001 mV, eye at a code
                                                      0.02 mV
   LA pattern ends at 64 mVppd           170 s, 181 s none
   LA operating points without direct    181 s, 167 s none
   iterations, the AC run's kept
   LA time step up to 10 ps              167 s, 139 s limiter A -0.3 mV, long-run eye
                                                      -0.03 mV, margin at 1e-12 -0.01 mV
   slicer 0 alone                        139 s, 114 s slicer offsets 0.5 to 0.8 uV,
                                                      no model figure
   front end on KLU, noise in a deck of  114 s, 86 s  none
   its own on the sparse solver
   80 points a decade                    86 s, 93 s   pulse peaks 0.001 mV
   ===================================== ============ ===================================

At ss the kept set moved the pulse peaks by at most 0.001 mV, the long-run eye from
155.19 to 155.16 mVppd, the margin at 1e-12 from -6.12 to -6.13 mV and the eye at a
code by at most 0.02 mV, except code 7 (113.24 to 113.39 mVppd). The flip table's
spans at codes 5 and 6 moved by one trim code (52 to 53 and 54 to 53), and training
still chose code 5 and trim 256. With the old and the new limiter fit swapped alone
into the same characterisation, the spans and code 7 followed the limiter (its delay
moved from 113.4 to 113.6 ps with the 10 ps step), a shift smaller than one trim step
at the span's edge. The LA is now characterised with the same largest step as the
lane's own transient.

Tried and not kept, on single decks at tt:

* LA slicers with their clocks held low: the pole moved from 1.64 to 2.21 GHz and the
  delay from 98.7 to 81.2 ps, because an evaluating slicer loads the LA more than one
  in reset.
* LA time step up to 20 ps (pulse clocks): A +1.8 mV and the pole -0.3%.
* Four slicers with a time step up to 10 ps: offsets +1.5 uV and the clock buffer
  delay from 59.67 to 60.47 ps, for a transient of 14.5 s against 5.1 s for slicer 0
  alone at 5 ps.
* The nine trim steps as one DC sweep of behavioural trim bits: four steps fell back to
  gmin stepping, for 1999 iterations against 2673 for the nine operating points.
* The operating point by source stepping: 221 iterations in place of 561, but a CTLE
  switch node moved by 1.0 mV.
* The operating point on KLU (7.1 s against 7.6 s, node voltages within 8 nV) and
  the LA transient on KLU (21.1 s against 20.2 s): device evaluation sets their cost.
* 10 points a decade for ``.noise``: 0.45 s a code less, and the noise 0.22% lower.
* 25 to 40 points a decade: aggressor pulse responses off by up to 0.009 mV, and at
  40 points a decade the phase turned by 1.47 rad of the pi/2 allowed.

12 Planted faults
=================

A planted fault reruns its row at every corner, so the circuit slips aimed at the model
are caught on the model bench, by the long-run eye row (``model_eye_height``, at least
150 mVppd). A slip counts only where the characterisation and the model run to the end
and the eye is measured under the row. Two are planted: the CTLE's degeneration resistor
drawn a decade long (``tests/faults/ctle_degeneration_decade.patch``), which misses the
row at ss alone and by 1.15 mV, and the LA stage's load resistors drawn with width and
length swapped (``tests/faults/la_load_swapped.patch``), which misses it at every corner.

The swapped loads hold 0.32 squares in place of 3.1, 106 Ohm against 866 Ohm at the
typical corner. The LA's gain at 1 MHz falls from 10.9, 9.1 and 13.0 to 0.99, 0.54 and
1.42 at tt, ss and ff, and the first stage's from 1.91, 1.81 and 2.02 to 0.97, 0.77 and
1.11. The training still finds its codes with no flag raised, and the long-run eye stays
at least 90 mVppd under the row.

Every slip tried is listed below with the model's long-run eye height in mVppd, from
``tclsh bench/lane.tcl -stop model -corner C -tia build/layout/tia_lane.spice -dir
FOLDER`` (model, schematic blocks with the extracted TIA), where C in a folder's name
stands for the corner. Each slip ran on its own copy of the tree. The slips marked
c2a1f64 ran on copies whose decks equal those of the clean run of a1defe8 but for the
slip, and the circuits, benches and model are the same in both commits.

.. table:: Model eye height under each slip (mVppd)

   ================================ ======== ======== ======== ================================ =========
   slip                             tt       ss       ff       run folders                      commit
   ================================ ======== ======== ======== ================================ =========
   none                             412.86   264.85   564.62   /work/runs/fault/clean/C         a1defe8
   CTLE degeneration a decade long  223.20   148.85   279.63   /work/runs/fault/ctle_decade/C   a1defe8
   LA loads, w and l swapped        44.63    20.37    59.58    /work/runs/fault/cand_1/C        a1defe8
   LA neutralisation to own side    219.87   97.13    361.33   /work/runs/fault2_C              c2a1f64
   LA loads at half length          not run  not run  384.99   /work/runs/f_half_ff             c2a1f64
   LA stage 3 neutral=16            not run  not run  616.97   /work/runs/f_n16_ff              c2a1f64
   slicer input pair a decade wide  stopped  stopped  stopped  /work/runs/f_sl_C                c2a1f64
   ================================ ======== ======== ======== ================================ =========

The neutralisation capacitors wired from each input to the drain of its own pair device
add to the Miller load in place of cancelling it, and that slip misses at ss alone. At
ff, where the clean eye is highest, loads at half length still left 385 mVppd, and a
neutralisation ten times that of stage 3 raised the eye. With the slicer's input pair a
decade wide (300 um for 30 um) the characterisation stopped, because the early latch
difference left its linear range at tt and ff and the latch never discharged at ss.
