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
width is the run of open delays around it. The eye centre is the middle of that run.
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

Each decision is taken at three instants, the eye centre and 0.1 UI either side of it.
A sent 1 counts as 1 only where it is 1 at all three, and a sent 0 as 0 only where it
is 0 at all three. A code's span in trim codes then holds only offsets at which its eye
is open over 0.2 UI. Without the window the boost search judges height alone, and at ss
it chose code 6, whose eye is 184 mVppd high but 0.47 UI wide, over code 5 at
163 mVppd and 0.64 UI (spans 70 and 62 against a margin of 4). With the window the
spans are 53 and 56 and code 5 is kept. The window stands for the clock recovery's
dither and the bench's placement error, and a wider window would trade more height for
width.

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
                          tau``          the four slicers, from a few mV to 200 mVppd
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
  its sensitivity enters only the margin.
- The sink loop's recovery beyond the record (section 2.1), and supply and substrate
  coupling between lanes, which the AC analyses do not see.
- Clock jitter in the eye. Jitter enters only the margin, at 1 ps rms.

10 Results
==========

The figures below come from the model, on the characterisation of each corner
(``python3 -m rufrx.model run CHAR.json --dir DIR``, a table run of 36 + 4064 bits and
a long run of 32768 bits, both with both aggressors). The codes are those that the
training rule found on the model's own table. The comparison with the transistor lane
(``compare``) has not been run on these codes yet.

.. table:: Long run at the codes found by training, model

   ============================ ========= ========= =========
   figure                       tt        ss        ff
   ============================ ========= ========= =========
   CTLE code, trim code         6, 256    6, 257    6, 257
   eye height (mVppd)           391       174       542
   eye width (UI)               0.67      0.45      0.81
   eye centre (ns)              0.694     0.781     0.634
   clock phase (ns)             0.634     0.707     0.585
   margin at 1e-12 (mV)         87        -12       171
   CTLE output noise (mV rms)   1.38      1.53      1.12
   slicer sensitivity (mV)      1.5       1.0       1.5
   CPU time (s)                 34        39        38
   ============================ ========= ========= =========

The margin assumes the CTLE output noise of code 6 at each corner and 1 ps rms of
clock jitter. The eye of each CTLE code at trim code 256 over the table's 4064 bits,
and the span of error-free trim codes that training measured on the table, are given
below.

.. table:: Eye height (mVppd), eye width (UI) and span (trim codes) of each CTLE code, model

   ====== ======================= ======================= =======================
   code   tt                      ss                      ff
   ====== ======================= ======================= =======================
   0      87, 0.59, 30            5, 0.19, 0              173, 0.70, 57
   1      116, 0.64, 40           30, 0.41, 11            200, 0.75, 66
   2      158, 0.72, 55           65, 0.55, 24            240, 0.78, 79
   3      212, 0.78, 75           108, 0.66, 40           293, 0.83, 97
   4      272, 0.83, 96           141, 0.70, 53           353, 0.89, 119
   5      346, 0.80, 125          169, 0.61, 64           474, 0.91, 163
   6      399, 0.67, 135          183, 0.47, 70           545, 0.84, 177
   7      361, 0.48, 114          101, 0.23, 37           524, 0.67, 161
   ====== ======================= ======================= =======================

At ss the search keeps code 6, whose eye is 0.45 UI wide in the long run, below the
0.6 UI that the specification asks of the transistors. The span tracks the eye height,
and code 6 exceeds code 5 by 6 trim codes, more than the margin of 4. Code 5 (0.61 UI)
and code 4 (0.70 UI) are wider but lower.
