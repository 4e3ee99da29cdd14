Behavioural model
=================

1. Model
--------

model/recalsense.va is a Verilog-A model of the whole front end, with the
pins of the transistor-level cell in the same order. OpenVAF compiles it
for ngspice's OSDI interface (``make model``, build/model/recalsense.osdi),
and it is loaded with ``osdi build/model/recalsense.osdi`` in .spiceinit
and a card ``.model NAME recalsense``. Every parameter is an instance
parameter, so a bench can change one part's offset with ``alter``. It is
continuous-time only. The trim, gain-trim and enable pins are read against
VDD/2.

The model holds the following parts.

- Difference network. R1a and R1b are r1, each behind the series resistor
  rx of its sense pin. Each R2 is split into two halves around a
  capacitance cr2 to VSS for its distributed capacitance, and its far end
  reaches VOUT or VREF through a gain-trim path (section 5). INP and INN
  have cin to VSS and cdiff between them, the pair's gate capacitance
  through its tail. The ratio follows the gain word (section 4).
- Amplifier. Two inverting stages with Miller compensation cc. The first
  has the transconductance gm1·(1 + gm1_slope·x + gm1_curve·x²), with x
  the core common mode less 1.65 V, and the output resistance ro1. The
  second has gm2 and ro2. VOUT is clamped softly at headroom from either
  rail, and the supply carries idd plus the current that VOUT sources.
- Offset, input-referred at VSP − VSN:

  Vos = sys + sys_t1·ΔT + sys_t2·ΔT² + sys_v·(VDD − 3.3)
  + vos·(1 + vos_tc·g) + vos_drift·g + k·(c + trim_cubic·c³)

  with ΔT the temperature less 27 °C, g = ΔT + drift_curve·ΔT²,
  k = 1 + step_t1·ΔT + step_t2·ΔT² + step_v·(VDD − 3.3), and c the sum of
  the weights w0 to w6 of the bits that are set, less w6. Each bit has its
  own weight, so a DNL of the DAC shows in the model. The sys terms are the
  nominal part's offset, vos and vos_drift one part's random offset and
  drift.
- Noise, input-referred at VSP − VSN, network resistors included:
  vn² = vn_white²·(1 + (vn_corner/f)^vn_slope).

Offset and noise are applied at the amplifier's input scaled by
ratio/(1 + ratio), so that at the pins they read as given.

2. Fit
------

The bench model (bench/model.py, a command bench of
signoff/recalsense.toml) fits the parameters at every corner of the
sign-off from block runs on the transistors, with the drawn core extracted
and the bias, DAC and gain trim from their schematics. The fit code is
model/fit.py.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Fit
   * - gm1, ro1, gm2
     - open-loop gain of the core at core common modes 0.30 V, 0.90 V,
       1.65 V, 2.40 V and VDD − 0.1 V, loop closed at DC only, real load
     - two-stage response, magnitude and phase, down to unity gain, with cc
       and ro2 fixed at 7.5 pF and 1 MΩ
   * - gm1_slope, gm1_curve
     - the same five gm1 values
     - quadratic in the common mode
   * - r1, ratio
     - DC current into R1b, feedback factor at 10 Hz
     - direct
   * - cr2, cin, cdiff
     - INN and INP against drives at VSN and at FB, 1.65 V
     - nodal response of the model's network, up to where the feedback
       factor has fallen to half
   * - w0 to w6, trim_cubic
     - offset at codes 0, 63, 64, 65, 66, 68, 72, 80, 96 and 127, 27 °C,
       3.3 V
     - weights at mid-scale, the cubic from codes 0 and 127
   * - sys, sys_t1, sys_t2, sys_v, step_t1, step_t2, step_v
     - offset at codes 0, 64 and 127 at −40 °C, 27 °C and 85 °C (3.3 V) and
       at 3.0 V, 3.3 V and 3.6 V (27 °C)
     - quadratic in temperature, linear in supply
   * - vn_white, vn_corner, vn_slope
     - .noise of the front end, worst of three shunt common modes
     - least squares on log vn², 100 Hz to 100 kHz
   * - idd
     - supply current less load current at code 64, 1.65 V
     - direct
   * - gw0 to gw5
     - R2 with its gain-trim path at every gain code, the block alone
     - single-bit codes against code 0
   * - rx, rcoarse, rfine
     - DC drop of each series resistor and of each trim path's two pieces
       at 7 µA, gain code 0, the block alone
     - direct, rx the mean of the two pins
   * - cx
     - core side of each series resistor against 1 V at its pin, 10 kHz
       to 10 MHz
     - single pole, linear least squares
   * - cend, cmiddle, cend_pin, cmiddle_pin, cpin
     - each trim path at gain codes 0, 32 and 63 (section 5)
     - nodal response of the model's path, one set for the three codes
   * - ratio0, gain_t1, gain_t2, gain_v
     - gain of the front end at gain code 32 at the offset fit's five points
     - quadratic in temperature, linear in supply, ratio0 through the
       model's own loop gain

The bench then runs the model and the transistors under the same sources
(1 Ω at each sense pin, 10 Ω at VREF, 1 kΩ at EN, TRIM6..TRIM0 and
GTRIM5..GTRIM0) and the same load (20 pF ‖ 10 kΩ) at code 64, and compares
the −3 dB bandwidth with 50 mV across the shunt. It is read at gain code 32
at shunt common modes 0.35 V, 0.9 V, 1.65 V, 2.4 V and VDD, and at gain
codes 0 and 63 at 1.65 V. bw_error_pct is the largest difference of the
seven, relative to the transistors' bandwidth, and bw_error_end_codes_pct
the larger of the two end codes. The noise of both at 1 kHz and 100 kHz is
printed at the worst common mode. Section 5 gives the bandwidths of every
corner.

3. Trim yield
-------------

The model's trim yield uses recalsense/trim.py unchanged, through the same
tester code as the trim bench, on a libngspice session of the model. For
each of 1000 draws (seed 1729) the bench sets vos, vos_drift and the seven
weights, trims at 27 °C and 3.3 V with the check reads and reject limits
of the datasheet's trim procedure, and reads the offset at the code found
at −40 °C and 85 °C, each at 3.0 V and 3.6 V. A draw passes when the trim
accepts it and all four readings are within the limit, so a reject counts
as a failed draw. The project row model_trim_yield holds trim_yield_pct at
99 % or more at every corner, and the planted fault dac_msb_swap_model
fails it.

Every reading of the trim carries seeded Gaussian tester noise (seed
4104). Its rms at VOUT is the front end's own input noise, fitted at the
corner (vn_white, vn_corner, vn_slope), integrated from 10 Hz to 500 Hz
and multiplied by the gain of 20. The upper edge is the noise bandwidth of
a 1 ms reading aperture. Flicker slower than the 100 ms that one part's
trim takes reads as offset, which the trim removes, so it is left out
below 10 Hz. The four read points carry no noise, because they judge the
part and not the tester.

The bench prints the trim yield figures listed below.

====================  =====================================================
Figure                Meaning
====================  =====================================================
trim_yield_pct        draws accepted and within 0.5 mV at all four points
trim_yield_tight_pct  the same within 0.25 mV
trim_rejects          draws rejected by the trim
trim_p999_mv          99.9th percentile of the worst offset, accepted draws
trim_worst_mv         largest worst offset of the accepted draws
trim_noise_uv         tester noise per reading, rms at VOUT
====================  =====================================================

At tt (``signoff sim signoff/recalsense.toml model --corner tt``, model
fitted on the extracted core) the tester noise is 53.4 µV rms at VOUT, no
draw is rejected, both yields are 100 %, and trim_p999_mv is 0.230 mV
(worst 0.233 mV). With the planted fault dac_msb_swap applied to a copy of
the tree (``git apply tests/faults/dac_msb_swap.patch``, ``make model``,
the same command at tt), the fitted MSB weight falls from 12.48 mV to
0.12 mV and half the span is lost. 435 draws are rejected at code 127 as
beyond the span, and trim_yield_pct falls to 56.5 % against 99 %.

The spreads of the draws come from the 300-sample record of doc/mismatch.rst
and are kept in model/draws.toml, which model/draws.py writes from that
run's logs (``make draws``). vos is normal with zero mean, because the
nominal part's offset is the corner's own sys. At each read point the drift
of a sample's untrimmed offset was regressed on its offset at 27 °C. The
slope gives vos_tc, and the residual, which is alike at the two supplies
and changes sign between cold and hot, gives vos_drift's spread and the
curvature drift_curve. The step's spread and each bit's spread against its
share of the full scale scale the weights.

=================  =================  ==================================
Spread             Value              From the record
=================  =================  ==================================
vos, sigma         0.700 mV           untrimmed offset, 27 °C, 3.3 V
vos_drift, sigma   0.327 µV/K         residual drift at −40 °C
drift_curve        −3.09e-3 /K        residual at 85 °C against −40 °C
vos_tc             −8.2e-5 /K         slope of the drift on vos
step, sigma        2.33 %             full scale / 127
bits, sigma        1.19 % to 0.17 %   bit 0 to bit 6, against its share
=================  =================  ==================================


4. Gain word
------------

The six GTRIM pins set the ratio of the difference network, R2 with its
trim path over R1 with its series resistor:

    ratio = ratio0·(1 + g)·L,  L = 1 + gain_t1·ΔT + gain_t2·ΔT² + gain_v·(VDD − 3.3)

with g the sum of the relative weights gw0 to gw5 of the bits that are
set. ratio0 is the ratio at code 0, 27 °C and 3.3 V. The bits lengthen the
pieces of the trim path (section 5), and R2 itself stays put.

The weights come from a run of the gain-trim block alone at 27 °C and
3.3 V, like bench/gainstep.sp. Each trim path carries 7 µA through an R2 of
twenty network units, and R2 with its path is read at every code. A weight
is the relative rise of that resistance from code 0 to the single-bit code,
averaged over the two paths. The same run reads codes 0 and 63 at the four
read points, to show how far the word itself moves with temperature and
supply. The ratio and
its law come from the gain of the whole front end at code 32, read as the
tester reads it (10 mV and 90 mV across the shunt at 1.65 V), at the five
points of the offset fit. ratio0 is then set so that the model, through its
own fitted loop gain, reads the same gain at code 32. The gain of the whole
front end at code 0 checks the block's weights.

Both trims run on each of the 1000 draws of section 3. The ratio of a draw
is off by a normal error whose spread is computed from the kit's
res_high_po mismatch. The body and head of each device vary as the kit's
combined models set them, and R2a with its path at mid-scale is taken
against R1b with its series resistor, because the tester's readings hold
VSP and so read R2a/R1b. The module's shunt is 1 Ω nominal and uniform
within ±1 % (seed 2718). After the offset trim the tester forces 10 mA and
90 mA through the shunt, each VOUT reading with the tester noise of
section 3 (seed 4105), and recalsense/trim.py's shunt_search sets the word
so that the transimpedance is 20 times the nominal shunt. The part is then
read without noise at the four read points. A draw passes when both trims
accept it and, at all four points, the offset is within 0.5 mV and the
transimpedance within 0.05 % of 20 Ω.

The figures at tt below are from
``signoff sim signoff/recalsense.toml model --corner tt`` (model fitted on
the extracted core, the gain-trim block from its schematic).

=====================  ==========  ==========================================
Figure                 tt          Meaning
=====================  ==========  ==========================================
gain_step_pct          0.0404      gw0, % of the gain
gain_span_pct          2.548       code 63 against code 0, %
gain_word_error_lsb    0.00001     worst code off the sum of its bits, LSB
gain_word_drift_pct    0.0008      span change at the read points, %
gain_piece_sigma_lsb   0.041       mismatch of the longest trim piece, LSB
gain_word_check_pct    −0.0004     model against the front end at code 0, %
gain_mid_scale         20.003      gain of the front end at code 32
ratio0_loop_pct        0.035       ratio0 raised for the model's loop gain, %
gain_t1_ppm_per_k      −0.94       gain_t1
gain_t2_ppm_per_k2     −0.0091     gain_t2
gain_v_ppm_per_v       5.6         gain_v
ratio_sigma_pct        0.064       spread of R2a/R1b, one sigma, %
gain_trim_yield_pct    100         draws within both limits at all points
gain_trim_rejects      0           draws rejected by either trim
gain_error_p999_pct    0.0359      99.9th percentile of the worst gain error
gain_error_worst_pct   0.0360      largest worst gain error
=====================  ==========  ==========================================

The word's own drift is about a fiftieth of a step, so the model keeps the
weights fixed and lets the one law carry the temperature and supply. The law
is fitted on the axes and applied at the crossings without a cross term.
The draws leave out the mismatch of the trim pieces, which is well under a
tenth of a step, and the model has one ratio for both halves of the
network, so the only random part of a draw's gain is its R2a/R1b error.

The same command at ss, ff, ff_lv and ss_cold_lv_rclow gives
gain_trim_yield_pct of 100 % at each, with the worst gain error 0.032 %,
0.042 %, 0.042 % and 0.033 %.


5. Trim paths and bandwidth
---------------------------

In the part each far end of R2 (FBC for R2a, REFC for R2b) reaches its pin
(VOUT, VREF) through one coarse piece and one fine piece of the gain trim,
each behind its transmission gate, and each sense pin reaches R1 through
the series resistor RX (four 5.73 µm pieces of 23.5 µm in parallel). The
model carries both with their resistance and capacitance. Each path runs
from its end through rcoarse to a middle node and through rfine to the pin.
The end and the middle node each have a capacitance to VSS (cend, cmiddle)
and one to the pin (cend_pin, cmiddle_pin), and the pin has cpin to VSS.
Each side has its own set, with the suffix _out or _ref. RX is rx with cx
to VSS at its core side.

The resistances follow the code. With span = ratio0·L·(r1 + rx), R2 and its
path at code 0, the fine bits (0 to 2) add span times their weights to
rfine and the coarse bits (3 to 5) add theirs to rcoarse, so that R2,
which is span less rcoarse and rfine, stays put and the whole feedback
resistance is ratio·(r1 + rx) at every code. The capacitances do not
follow the code, because every code selects one coarse and one fine
switch.

The fit runs the gain-trim block alone with its wire load at the run's
corner, with the pins at their levels in the bandwidth runs (VOUT 1.5 V,
VREF 0.5 V, the sense pins 1.65 V). At gain codes 0, 32 and 63 an
operating point reads each piece's resistance with 7 µA through it. Two AC
runs per side then read the end, the middle node and the pin's current for
1 V at the pin with the end open, and the end and the middle node for 1 A
into the end with the pin held, from 10 kHz to 10 MHz, ten times the
highest closed-loop bandwidth. One set of capacitances is fitted to the
three codes together, each code with its own resistances. The residual
path_residual is the worst point of any code, relative to the pin's drive
or to the end's impedance. rcoarse and rfine are taken at code 0, and
path_code_error_pct is the worst departure of the model's pieces at codes
32 and 63 from the block's. r2_error_pct compares the model's R2 with the
core's own, ratio·r1 of the network run.

The fitted values at tt are below, from
``signoff sim signoff/recalsense.toml model --corner tt,ss,ff,ff_lv,ss_cold_lv_rclow -j 3``
(model fitted on the extracted core, the gain trim from its schematic).
The _ref side is within 7 % of the _out side.

====================  ==========  =======================================
Figure                tt          Meaning
====================  ==========  =======================================
rx_ohm                351.0       rx
cx_ff                 51.1        cx
rcoarse_out_ohm       1010.8      rcoarse_out at code 0
rfine_out_ohm         1010.9      rfine_out at code 0
cend_out_pf           1.134       cend_out
cmiddle_out_pf        2.686       cmiddle_out
cend_pin_out_pf       0.840       cend_pin_out
cmiddle_pin_out_pf    2.078       cmiddle_pin_out
cpin_out_pf           5.077       cpin_out
path_residual         0.055       worst residual of the path fit
path_code_error_pct   0.002       model's pieces against the block's, %
r2_error_pct          0.005       model's R2 against the core's, %
====================  ==========  =======================================

The same run gives the bandwidths below, in kHz. The worst of the five
common modes at code 32 is given for each, with the error of the seven
readings and of the end codes alone.

================  ===========  ==========  ============  =================  =============
Corner            Transistors  Model       bw_error_pct  End codes (%)      path_residual
================  ===========  ==========  ============  =================  =============
tt                736.1        730.6       1.86          1.83               0.055
ss                558.0        555.4       1.93          0.65               0.065
ff                997.3        977.7       2.39          2.39               0.044
ff_lv             987.5        976.7       2.76          1.87               0.044
ss_cold_lv_rclow  1008.3       1000.9      2.39          0.98               0.043
================  ===========  ==========  ============  =================  =============

At tt the transistors read 726.5 kHz at code 0 and 767.2 kHz at code 63,
and the model 719.6 kHz and 753.1 kHz. Before the model had the paths and
RX, the same command put it 9.0 % to 11.1 % below the transistors at the
five corners (doc/failures.rst, item 25), because the paths' capacitance
lags the feedback and loads VOUT, which peaks the closed loop. The row
model_bandwidth (10 %) now holds at every corner with the worst error
2.76 % (ff_lv).

The runs of this section were made on the core before it was redrawn
(doc/layout.rst). On the redrawn core, the sign-off of ``.ci/run`` at
6af3470 gives the bandwidths of the datasheet's section 8, with the worst
error 1.83 % (ff_lv), every offset and gain yield at 100 %, and the worst
gain error of the draws 0.043 % (ff_lv).
