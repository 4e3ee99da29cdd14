recalsense datasheet
====================

Trimmed high-side current-sense front end, SKY130 5 V devices

1. Description
--------------

recalsense senses the voltage across an off-chip shunt in the laser-bias
loop of an optical transceiver and returns it referred to ground,

    VOUT = 20·(VSP − VSN) + VREF

for a shunt common mode from 0.3 V to VDD. The input stage is a single pair
of native NMOS devices. Their body is the substrate, so their threshold rises
with the common mode and the pair stays saturated up to VDD − 0.1 V at the
core's inputs, while a constant-gm loop sets its tail so that gm1, the gain
and the bandwidth stay put over the whole range. A 7-bit current DAC into the
folding nodes trims the input offset in steps of about 0.2 mV, with one trim
at 27 °C and 3.3 V holding it within 0.5 mV over temperature and supply. A
6-bit word lengthens both R2 resistors together in steps of 0.04 % of the
gain, so that a module tester can set the gain, or the gain times the
user's shunt, to within 0.05 % after the offset trim.

- Gain of 20, error below 0.1 % over the common-mode range
- Gain-ratio trim of ±1.2 % in steps of 0.04 %, gain within 0.026 % of 20
  after trim in each of 10 transistor-level mismatch samples
- −3 dB bandwidth of 532 kHz or more, phase margin of 70° or more, at
  every gain-trim code
- Bandwidth moving by less than 6.0 % over the common mode
- Input offset after trim within 0.25 mV in each of the 310 transistor-level
  mismatch samples run
- Input noise of 37.9 nV/√Hz or less at 100 kHz, difference resistors
  included, at every common mode and trim code
- Start-up and wake-up from EN at every shunt common mode, and recovery
  from a 0.3 V supply step in 1 µs with VSP at VDD, within 8 µs to 10 mV
  of the final output
- Output current limited to 3.1 mA into a short
- Supply current of 317 µA at 27 °C, below 1 µA with EN low

The figures above are the worst over the five CI corners and the four
crossings of the ranges, from the runs named in section 4, on the extracted
core.

The block diagram below shows the difference network around the amplifier,
the bias cell and the trim DAC. The amplifier and the network form the
drawn core.

::

   VSP ──R1a──┬──────────────┐                ┌──────────────────┐
              │INP        ┌──┴──────────┐      │ recalsense_bias  │◄── EN
   VREF ┬R2b──┘           │ ota         │◄─────┤ beta multiplier, │
        │                 │ native pair │ NB PB│ start-up,        │
   VSN ─┼R1b─┬────────────┤ folded casc.│ PC NC│ EN input stage   │
        │    │INN         │ class AB    │ ENT  └────────┬─────────┘
        │    │            │             │ ENB           │ NB ENT ENB
        │    └──R2a──FB   └──┬────┬─────┘      ┌────────┴──────────┐
        │            │  FOLDP│    │FOLDN       │ recalsense_trimdac│◄── TRIM[6:0]
        │            │       └────┼────────────┤ VREF/RT, 7 sinks  │
        │            └────────────┴── VOUT     └────────▲──────────┘
        └───────────────────────────────────────────────┘

R1a and R1b are 20 kΩ and R2a and R2b 400 kΩ, all made of one res_high_po
unit, so the gain rests on matching alone. The gain trim (recalsense_gaintrim,
not drawn above) sits between the far end of each R2 and its pin, VREF or
VOUT, and puts a fixed 0.35 kΩ between each sense pin and its R1.

2. Pins
-------

The IP has the following pins. VIH and VIL hold over the whole supply
range.

============  =========  ================  ============================  ================================================
Pin           Direction  Range             Levels                        Function
============  =========  ================  ============================  ================================================
VDD           supply     3.0 V to 3.6 V                                  supply
VSS           supply     0 V                                             ground and substrate
VSP           input      0.3 V to VDD      analog                        shunt, high side
VSN           input      0.3 V to VSP      analog                        shunt, low side, VSP − VSN from 0 to 100 mV
VREF          input      0.5 V             analog                        output reference and trim reference
VOUT          output     0.5 V to 2.5 V    analog                        20·(VSP − VSN) + VREF into 20 pF ‖ 10 kΩ
EN            input      0 V to VDD        VIH ≥ 0.7 VDD, VIL ≤ 0.3 VDD  high enables the IP, low powers it down
TRIM6..TRIM0  input      0 V to VDD        VIH ≥ 0.7 VDD, VIL ≤ 0.3 VDD  offset trim word, TRIM6 the MSB, nominal code 64
GTRIM5..0     input      0 V to VDD        VIH ≥ 0.7 VDD, VIL ≤ 0.3 VDD  gain trim word, GTRIM5 the MSB, nominal code 32
============  =========  ================  ============================  ================================================

With EN low the supply current is below 1 µA with EN, TRIM6..TRIM0 and
GTRIM5..GTRIM0 at their rails or at VIL and VIH, because every input stage after the EN
inverter is gated by EN. Both output devices are held off. The difference
network stays connected, so the sense pins still feed VREF and VOUT through
it and VOUT rests at a few tens of millivolts set by the network and the
load. doc/integration.rst (section 5) gives the pin currents and VOUT in
shutdown at every corner. They are those of the running part, about
(VSP − VREF)/420 kΩ, and the network is not opened, because a switch in it
would sit at a node that follows the common mode. 1.8 V logic is not supported on EN and TRIM,
because an input threshold low enough to read 1.62 V as high would leave
the PMOS of each input inverter conducting at VDD = 3.6 V.

VOUT is limited in current. A copy of each output device on the same gate
(1/40 of the PMOS, 1/50 of the NMOS) is mirrored against one 5 µA bias
unit, and its excess drives a clamp that pulls the output gate back. The
threshold is about 1.4 mA in the PMOS and 1 mA in the NMOS, well above the
0.25 mA that the specified load needs at 2.5 V, so the limit does not act
in normal operation. The table below gives the current into VOUT shorted
through 1 Ω, worst of the shunt common modes 0.3 V, 1.65 V and VDD, read
20 µs to 30 µs after EN rises (``signoff sim signoff/recalsense.toml short
--corner tt,ss,ff,ff_lv,ss_cold_lv_rclow``, extracted core).

================  =================================  ===============================
Corner            Source, VOUT to VSS, 100 mV (mA)   Sink, VOUT to VDD, 0 V (mA)
================  =================================  ===============================
tt                2.45                               1.54
ss                2.00                               1.16
ff                2.98                               1.96
ff_lv             3.05                               1.96
ss_cold_lv_rclow  2.57                               1.53
================  =================================  ===============================

When EN rises with VOUT already shorted to VSS, the source current peaks at
up to 15.0 mA (ff) for less than 0.1 µs before the limit takes hold. The
sink current stays below 4.7 mA throughout.

3. Operating conditions
-----------------------

3.1 Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The IP is built only of the kit's 5 V devices (nfet_05v0_nvt,
nfet_g5v0d10v5, pfet_g5v0d10v5), res_high_po and MIM capacitors, and every
pin stays between VSS and VDD in normal operation. No stress beyond the
recommended conditions below was simulated, so this datasheet gives no
absolute maximum ratings of its own. The kit's ratings for its 5 V devices
apply to every node.

3.2 Recommended operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of section 4 holds under the conditions below.

=============================  =================  =======================================
Condition                      Range              Note
=============================  =================  =======================================
Supply VDD                     3.0 V to 3.6 V
Temperature                    −40 °C to 85 °C
Shunt common mode, VSP         0.3 V to VDD       VSN ≥ 0.3 V
VSP − VSN                      0 to 100 mV
VREF                           0.5 V              source resistance 10 Ω in the benches
Load on VOUT                   20 pF ‖ 10 kΩ
Sense pin source resistance    1 Ω                as in the benches
EN and TRIM source resistance  1 kΩ               10 ns edges in the benches
=============================  =================  =======================================

4. Electrical characteristics
-----------------------------

The table below gives every row of the sign-off, with its limit, its
typical value (the median of the runs at tt: 27 °C, 3.3 V, typical
devices, over their mismatch samples and read points where a row has them)
and its worst value over the corners and samples with the place where that
occurred. The corners are tt, ss (3.0 V, −40 °C, resistors and capacitors
high), ff (3.6 V, 85 °C, low), ff_lv (3.0 V, 85 °C, low) and
ss_cold_lv_rclow (3.0 V, −40 °C, ss devices, resistors and capacitors low).
Rows with samples use 10 fixed-seed mismatch samples at tt. A dash marks a
row whose figure is itself a statistic over the samples.

Every figure comes from the run ``make signoff`` (``signoff run
signoff/recalsense.toml``) of ``.ci/run`` on a clean clone of commit
6af3470a5897 with an empty HOME (SIGNOFF PASS, 36 of 36 items of the
specification met, the five planted faults of this configuration caught),
and from ``make crossings`` at commit a9e6ada0292a. The circuits and
the layout are the same at both commits. Where a crossing is worse than
every CI corner, the worst value and its place come from the crossings,
and every row holds at every crossing.
The source "extracted core" means that the core was simulated from the
extraction of its layout (capacitance only), with the bias cell, the trim
DAC and the gain trim from their schematics with junction areas and the
wire-load estimate of ip/wireload.spice. The two converter rows simulate the trim
DAC's schematic alone, and the model rows compare the Verilog-A model with
the transistors (section 8). Rows marked "reported" carry no limit and gate
nothing, and their worst column gives their spread over the five CI
corners. doc/integration.rst gives those figures corner by corner, with
the shutdown pin currents and the curves behind them. Units follow the
benches, and the row names are those of signoff/recalsense.limits.toml and
signoff/recalsense.toml.

.. include:: characteristics.rst

The trimmed offset is read at −40 °C and 85 °C, each at 3.0 V and 3.6 V,
after one trim at 27 °C and 3.3 V with the inputs shorted at 1.65 V. The
300-sample record of doc/mismatch.rst (``make mismatch``, extracted core, tt)
widens the mismatch figures: trimmed offset at worst 0.205 mV, untrimmed
offset 0.70 mV sigma, DAC DNL at worst 0.38 LSB and DC CMRR at worst
77.9 dB. That record was made before the start-up detector, the output
current limit, the gated trim inputs and the gain trim, which do not touch
the input pair, the network's units or the DAC's sinks; the gain trim adds
its own paths and series resistors, whose mismatch the record does not
hold. It was also made before the core was redrawn with other finger
counts, so the extracted core's mismatch draws differ from it.

The crossings of the ranges (doc/crossings.rst) hold every row, cm_step at
ff, −40 °C and 3.6 V with 22.9 mV against 25 mV. That row steps the shunt
common mode from 0.35 V to VDD and back with 1 µs edges. Faster edges can
upset VOUT by more than 25 mV.

Rows startup_fast, startup_slow, en_wakeup, en_pulse and supply_step give
the time until VOUT stays within 10 mV of its final value. It is counted
from the end of the supply ramp, from EN rising, from the start of the
EN-low pulse and from the start of the supply step. Settling to 2 mV, 0.1 %
of the output span, can take longer than 8 µs.

5. Trim procedure
-----------------

5.1 Offset trim

The offset is trimmed once in production, at 27 °C and 3.3 V, by
recalsense/trim.py acting as a tester.

1. Set VDD to 3.3 V, EN high, VREF to 0.5 V, and short VSP and VSN at
   1.65 V.
2. Starting from code 0, set each bit of TRIM6..TRIM0 in turn from the MSB,
   read VOUT − VREF, and keep the bit while VOUT is still below VREF.
3. Compare the code found with the code above it, and keep the one with
   the smaller magnitude of VOUT − VREF, the lower on a tie.
4. Read VOUT − VREF four more times at the kept code and take the mean.
5. Reject the part on any condition of the table below. Otherwise store
   the code and apply it on TRIM6..TRIM0 whenever the part runs.

Each code step moves the input offset by about 0.195 mV at tt, and the
trim range reaches 12.2 mV or more either way at every corner. The reject
limits below are set at VOUT from the nominal step of 0.19 mV and the gain
of 20.

===================================================  ============================
Reject condition                                     Limit at VOUT
===================================================  ============================
Mean of step 4 against the search's reading          more than 1.9 mV apart
Code 0 with VOUT above VREF, or 127 with VOUT below  mean beyond 1.9 mV
Mean of step 4                                       beyond 10 mV (0.5 mV input)
===================================================  ============================

The first limit is half a step, because two readings of one code that
differ by that much could have turned a compare of the search. The second
marks an offset outside the trim range by more than half a step. A reading
that is missing or not a number stops the trim with an error, which the
tester must treat as a failed part. The trim and cmrr benches fail their
run on a reject.

Tester noise up to a few tenths of a millivolt at VOUT costs no good
parts. On the 400 linear parts of tests/test_trim.py (``python3 -m pytest
-q tests``, computed parts, not a simulation), a tester with 0.05 mV or
0.2 mV rms of noise at VOUT accepts every part, and one with 1 mV rms
accepts 360 (90 %). No accepted part leaves more than 0.15 mV.

5.2 Gain trim

The gain is trimmed after the offset, at 27 °C and 3.3 V, with the offset
code applied, by recalsense/trim.py (gain_search, or shunt_search on a
module tester).

1. Keep the offset code on TRIM6..TRIM0 and the conditions of the offset
   trim. Force 10 mV and then 90 mV across the sense pins at 1.65 V common
   mode and read VOUT at each. The gain is the difference of the two
   readings over 80 mV.
2. Starting from code 0, set each bit of GTRIM5..GTRIM0 in turn from the
   MSB and keep the bit while the gain is below the target.
3. Compare the code found with the code above it and keep the one closer
   to the target, the lower on a tie.
4. Read the gain four more times at the kept code and take the mean.
5. Reject the part on any condition of the table below. Otherwise store the
   code and apply it on GTRIM5..GTRIM0 whenever the part runs.

The target is 20, or, on a module tester that forces two known currents
through the user's shunt, the gain at which VOUT changes by 20 times the
nominal shunt resistance per ampere (shunt_search). The module tester then
reads codes 0 and 63 first and rejects a shunt outside the span before the
search. Each code step moves the gain by about 0.04 %.

===================================================  ============================
Reject condition                                     Limit
===================================================  ============================
Mean of step 4 against the search's reading          more than 0.02 % apart
Code 0 above the target, or 63 below it              mean beyond 0.02 %
Mean of step 4                                       beyond 0.05 % of the target
Gain not rising from code 0 to 63 (module tester)    any
===================================================  ============================

The gain moves by 0.005 % for every ohm in series with one sense pin, and
the 80 mV difference must be known to 4 µV. The tester must therefore
force and read the difference at the pins (Kelvin), or keep each leg within
1 Ω and the two legs matched, and average each reading to 0.005 % of the
gain, about 0.1 mV at VOUT. A code change settles within 10 µs. Below
0.35 V at VOUT the unselected switches of the VOUT side leak at 85 °C, so
the gain is read only at the two inputs above, where VOUT is 0.7 V and
2.3 V.

5.3 Gain trim figures

The table below gives the gain trim at each CI corner and at the three
crossings of doc/crossings.rst. The gains at codes 0 and 63 are read on the
whole front end at 90 mV across the shunt at 1.65 V (bench gaincode), the
step and DNL on the gain trim with twenty network units in each half, 7 µA
in each path (bench gainstep, DNL the worst of 10 fixed-seed mismatch
samples), and the linearity over 0 to 100 mV at codes 0 and 63 and shunt common modes
0.3 V, 1.65 V and VDD, in percent of the 2 V output span (``signoff sim
signoff/recalsense.toml gaincode gainstep --corner <corner>`` at 3034f4e for
tt and 5f51263 for the other CI corners, ``signoff sim
signoff/crossings/recalsense_crossings.toml gaincode gainstep`` at 4427eb5
for the crossings, extracted core, gain trim from schematic).

================  ============  =============  =========  ========  =========  ============  =============
Corner            Code 0 (V/V)  Code 63 (V/V)  Reach (%)  Step (%)  DNL (LSB)  Switches (%)  Linearity (%)
================  ============  =============  =========  ========  =========  ============  =============
tt                19.748        20.252         1.26       0.0400    0.135      0.016         0.0019
ss                19.747        20.254         1.27       0.0402    0.135      0.015         0.0021
ff                19.746        20.247         1.24       0.0397    0.135      0.021         0.0014
ff_lv             19.745        20.247         1.23       0.0397    0.135      0.024         0.0022
ss_cold_lv_rclow  19.748        20.255         1.26       0.0402    0.136      0.020         0.0024
ff_hot_lv_rchigh  19.744        20.246         1.23       0.0397    0.134      0.018         0.0015
ff_cold_hv        19.749        20.251         1.25       0.0397    0.135      0.011         0.0014
ss_hot_hv         19.746        20.254         1.27       0.0402    0.135      0.019         0.0020
================  ============  =============  =========  ========  =========  ============  =============

Reach is the smaller distance of the two end codes from 20, the row
gain_trim_span. Step is the largest step on the nominal part; over the
mismatch samples it reaches 0.0455 %, within the 0.05 % of gain_trim_step.
Switches is the largest share of the two selected gates in the drop across
R2 with its path, either half, at VOUT from 0.5 V to 2.5 V. The network's
ratio has a spread of 0.064 % one sigma from the kit's mismatch of its
units (model/fit.py, ratio_sigma), so a part 3σ off keeps a reach of about
1.04 % on one side.

After one trim at 27 °C and 3.3 V, the gain of each of 10 fixed-seed
mismatch samples stays within 0.0253 % of 20 at −40 °C and 85 °C and at
3.0 V and 3.6 V (row gain_trimmed, transistors at tt with the offset
trimmed first, in the sign-off run of section 4). The model runs both trims
on 1000 draws with a shunt within ±1 % and seeded tester noise on every
reading, and sets the gain times the shunt to 20 times its nominal value:
every draw lands within 0.05 % and 0.5 mV at the four extremes at every
corner, the worst at 0.043 % (ff_lv, section 8).

6. Typical curves
-----------------

Each figure is written by ``make plots`` (bench/plots.py) on the extracted
core and names its run and commit in its footer. The closed-loop gain, the
noise and the output swing come from the sign-off run of section 4 at tt,
and the gain against the gain-trim code from the same run at every corner.
The two trim figures come from the 300-sample record and the sign-off run
of the previous revision, and were not drawn again.

.. figure:: figures/closed_loop_gain.png

   Closed-loop gain against frequency at shunt common modes of 0.35 V,
   1.65 V and VDD, tt. Bench loop of the sign-off run.

.. figure:: figures/input_noise.png

   Input-referred noise against frequency at three shunt common modes, tt,
   with the limits of noise_100k and the stretch row noise_1k. Bench noise
   of the sign-off run.

.. figure:: figures/output_swing.png

   VOUT against VSP − VSN at VDD = 3.0 V and 3.6 V with VSN = 0.3 V, tt,
   20 pF ‖ 10 kΩ, beyond the specified output range into overload. Bench
   swing of the sign-off run.

.. figure:: figures/gain_code.png

   Gain against GTRIM code, in percent of the gain at code 32, at the five
   CI corners: R2 with its trim path, mean of the two halves, each path at
   7 µA (bench gainstep of the sign-off run, gain trim from schematic). The
   grey band is the ±1 % that gain_trim_span asks.

.. figure:: figures/offset_temperature.png

   Trimmed offset against temperature of the 300 mismatch samples, trimmed
   at 27 °C and 3.3 V and read at 3.0 V (left) and 3.6 V (right). Bench
   trim of ``make mismatch``.

.. figure:: figures/dac_offset.png

   Input offset against trim code at 27 °C and 3.3 V: the transistors at
   the codes that the dac bench reads, 300 samples of ``make mismatch``,
   and the model's nominal part at every code (bench model of the sign-off
   run, tt). Below, the model's DNL and the measured 63-to-64 step of each
   sample.

7. Layout
---------

The core, the amplifier with its difference network, is drawn by
layout/recalsense_core.tcl in Magic with the kit's device generators and
measures 257 µm by 464 µm (0.119 mm², ``make layout``). The extraction
holds 336 transistors, 24 of them dummies, 80 res_high_po units, 2 of them
dummies, and 13 MIM units. It passes Magic's and KLayout's DRC and the
netgen LVS match (``signoff run signoff/core.toml``, SIGNOFF PASS). The
native pair, the tail with its reference, the folding sources and
cascodes, the cascode mirror and the network's resistors are common
centroid, which ``make placement`` checks on the GDS. The inputs and the
folding nodes are routed as mirrored, shielded pairs, and their
extracted couplings to every supply, loop, bias and logic net agree within
0.5 fF or 10 %. doc/layout.rst describes the floorplan, the wiring and the
matching patterns, and the size of Magic's double count of the MIM
capacitors. The bias cell, the trim DAC and the gain trim are not drawn.

.. figure:: figures/recalsense_core.png
   :width: 60 %

   The drawn core, rendered from the GDS of ``make layout`` by
   layout/render.py.

8. Behavioural model
--------------------

model/recalsense.va is a Verilog-A model of the front end for OpenVAF and
ngspice, with the same pins. It carries the difference network with the
gain trim's paths and the gain word, gm1 against
the core common mode, the two-stage amplifier with its Miller
compensation, the offset against the trim code with each bit's own weight,
the temperature and supply laws of the offset and of the trim step, and
white and flicker noise. doc/model.rst gives its equations, its
parameters and their fit.

The bench model fits the parameters at each corner from block runs on the
transistors (extracted core) and then runs the model and the transistors
under the same sources and load. The table below gives its figures in the
sign-off run of section 4, with the seeded tester noise of section 5 on
every trim reading.

================  =========  ========  =====  =========  ==========  ==========  =============  =============
Corner            BW trans.  BW model  Error  Yield 0.5  Yield 0.25  Yield gain  Noise 1 kHz    Noise 100 kHz
                  (kHz)      (kHz)     (%)    mV (%)     mV (%)      (%)         trans./model   trans./model
================  =========  ========  =====  =========  ==========  ==========  =============  =============
tt                732.3      732.8     1.17   100        100         100         54.25 / 54.26  29.82 / 29.84
ss                554.6      555.6     1.29   100        100         100         49.98 / 49.99  27.62 / 27.64
ff                992.2      982.7     1.55   100        100         100         56.49 / 56.51  30.61 / 30.64
ff_lv             982.8      981.9     1.83   100        100         100         56.37 / 56.39  30.62 / 30.64
ss_cold_lv_rclow  1001       1002      1.51   100        100         100         45.75 / 45.77  23.89 / 23.91
================  =========  ========  =====  =========  ==========  ==========  =============  =============

The bandwidths are the worst of five shunt common modes at GTRIM code 32,
and the error the largest of the five and of codes 0 and 63 at 1.65 V. The
offset yields count the draws, of 1000, whose trimmed offset stays within
0.5 mV or 0.25 mV at −40 °C and 85 °C and at 3.0 V and 3.6 V, with every
rejected part counted as failed; no draw was rejected, and the worst
accepted draw reads 0.239 mV (ff_lv). The gain yield counts the draws that,
with a shunt within ±1 % trimmed after the offset, also hold the gain
times the shunt within 0.05 % of its target at the same four points; the
worst reads 0.043 % (ff_lv). The noise is in nV/√Hz at the
worst common mode. The row model_bandwidth (10 %) and the project row
model_trim_yield (99 %) hold at every corner, and the planted fault
dac_msb_swap_model, the trim DAC's MSB steered to the wrong folding node,
brings the model's yield down to 54.6 % to 56.6 % at the five corners in
the same run, most of the lost draws rejected as beyond the trim span.

The model's noise is fitted to the transistors' spectrum, so its
agreement at 1 kHz and 100 kHz shows the fit, not a prediction. Its
offset draws take their spreads from the 300-sample record, which was run
at tt only, so the yields at the other corners combine the corner's own
trim law with the spreads seen at tt.
