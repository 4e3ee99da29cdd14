==========================================
recalsense integration characteristics
==========================================

1. Conditions
=============

The figures below describe how the front end behaves on a board: against
supply ripple, a VREF source that is not ideal, a shunt at the edges of its
range and EN low. They carry no limits and gate nothing. Each comes from a
testbench on the whole front end (ip/recalsense.spice) with the part as it
ships. The sense pins are driven through 1 Ohm each, VREF through 10 Ohm
unless stated, and EN and TRIM6..TRIM0 through 1 kOhm, and VOUT is loaded
with 20 pF ‖ 10 kOhm. The trim word is code 64 except where other codes are
named.

Every figure comes from the run

::

   signoff sim signoff/recalsense.toml psrr vref swing above shutdown noise \
       --corner tt,ss,ff,ff_lv,ss_cold_lv_rclow -j 2

on commit 686adc9, before the output current limit and the tail loop's
start-up detector were added. The core was simulated from the extraction
of its layout (capacitance only), with the bias cell and the trim DAC from
their schematics. The sign-off run ``make signoff`` of ``.ci/run`` on a
clean clone of commit 7e67929099bb prints the same figures through the
reported rows of signoff/recalsense.toml, and repeats every table below
within its last digit except the output swing of section 4, which the
current limit lowered and which is given from that run. The tables were
not made again after the gain trim was added, whose 0.35 kΩ series
resistors and paths lengthen each half of the network by 1.7 % (from the
netlists) and lower the pin currents by as much, nor after the core was
redrawn; the reported rows in the datasheet's characteristics (``.ci/run``
at 6af3470a5897) give the current part's worst and spread. The corners are those of the datasheet,
and the column ss_rcl is ss_cold_lv_rclow. Currents are positive into the
pin.

The six benches are listed in the table below with their run time per
corner in that run.

========  =================  ===========================================  =============
Bench     Deck               Content                                      Time (s)
========  =================  ===========================================  =============
psrr      bench/psrr.sp      AC on VDD at two shunt common modes          2.4 to 2.6
vref      bench/vref.sp      common-mode ramps, four VREF sources, trim   13.5 to 14.7
swing     bench/swing.sp     VOUT against VSP − VSN, 3.0 V and 3.6 V      7.4 to 9.5
above     bench/above.sp     VSP from VDD to VDD + 0.2 V                  3.5 to 4.7
shutdown  bench/shutdown.sp  pin currents and VOUT with EN low            1.2 to 1.4
noise     bench/noise.sp     .noise at codes 64, 0 and 127                7.0 to 8.3
========  =================  ===========================================  =============

Every DC point of the front end falls back to gmin stepping and costs about
a second, so the vref and swing benches sweep by a slow transient ramp
instead. At tt the vref ramp (0.35 V to VDD in 10 ms) leaves VOUT within
1 uV of DC operating points at five common modes.

2. Supply rejection
===================

An AC source of 1 V on VDD is the only stimulus. EN and TRIM6 are tied to
VDD through their 1 kOhm, as a driver on the same supply would hold them,
and the sense pins and VREF are held still. The input-referred PSRR is
−20·log10(A / 20), where A is the magnitude of dVOUT/dVDD, so a larger
figure is better. The 1 Hz point stands for DC. VSN is 50 mV below VSP.

The table below gives the worse of VSP = 1.65 V and VSP = VDD at each
corner (psrr_dc_db, psrr_10k_db, psrr_100k_db, psrr_1m_db).

==========  ======  ======  ======  ======  ======
PSRR (dB)   tt      ss      ff      ff_lv   ss_rcl
==========  ======  ======  ======  ======  ======
DC          80.3    78.1    80.4    69.0    79.3
10 kHz      65.8    63.8    67.9    65.7    68.2
100 kHz     46.1    44.1    48.2    48.1    48.5
1 MHz       30.9    30.8    31.4    31.4    31.8
==========  ======  ======  ======  ======  ======

The DC figure is lowest at ff_lv with VSP = VDD (69.0 dB), where the input
pair has the least headroom. At VSP = 1.65 V the same corner reads 77.8 dB.
The rejection falls by about 20 dB from 10 kHz to 100 kHz and by about
15 dB in the next decade, and above 10 kHz the two common modes agree
within 3 dB at every corner.

3. VREF pin
===========

3.1 Pin currents
----------------

VREF feeds R2b of the difference network and the trim DAC's converter
input. Its current is set by the shunt common mode through R1a and R2b,
(VREF − VSP)/420 kOhm, and changes sign at VSP = VREF. The sense-pin
currents flow into the network. The table below gives the extremes over a ramp of VSP from
0.35 V to VDD with VSN 50 mV below it (bench vref, VREF source 10 Ohm).

===========================  ======  ======  ======  ======  ======
Current (uA)                 tt      ss      ff      ff_lv   ss_rcl
===========================  ======  ======  ======  ======  ======
VREF, min                    −6.67   −5.42   −8.31   −6.71   −7.24
VREF, max                    0.36    0.33    0.40    0.40    0.43
VSP, min                     −0.36   −0.33   −0.40   −0.40   −0.43
VSP, max                     6.67    5.42    8.31    6.71    7.24
VSN, min                     −2.87   −2.61   −3.24   −3.23   −3.49
VSN, max                     4.15    3.14    5.48    3.87    4.19
VSP less VSN, largest        2.51    2.29    2.83    2.83    3.05
===========================  ======  ======  ======  ======  ======

The VREF minimum and the VSP maximum occur at VSP = VDD, and the VREF
maximum at VSP = 0.35 V. The difference of the two sense-pin currents flows
through any series resistance of the sense lines, so 10 Ohm in each line
adds up to 31 uV of input offset.

3.2 Source resistance
---------------------

The VREF current flows through the source resistance of VREF, so the
output follows the common mode. The table below gives the DC CMRR of the
whole front end over the same ramp for four VREF source resistances, and
the largest resistance for which it stays at or above 70 dB
(rref_max_kohm).

==================  ======  ======  ======  ======  ======
CMRR (dB)           tt      ss      ff      ff_lv   ss_rcl
==================  ======  ======  ======  ======  ======
10 Ohm              107.4   110.3   100.6   96.1    111.3
1 kOhm              78.3    79.3    76.9    76.6    76.8
2.7 kOhm            69.8    70.7    68.7    68.5    68.2
10 kOhm             58.6    59.5    57.6    57.6    57.0
Largest R (kOhm)    2.64    2.92    2.31    2.26    2.19
==================  ======  ======  ======  ======  ======

The largest resistance is interpolated linearly in the magnitude of the
input-referred common-mode gain (the output's spread over the ramp, divided
by the ramp's span and by 20) against the resistance, between the two runs
that bracket 316 uV/V. The VREF source must therefore stay below 2.19 kOhm
for the CMRR row to hold at every corner. A buffered reference meets this
with a wide margin.

3.3 VREF level and the trim
---------------------------

The trim current is VREF/RT based, so the stored correction scales with
VREF. With the inputs shorted at 1.65 V, the bench reads the input offset at
codes 0, 64 and 127 with VREF at 0.45 V, 0.5 V and 0.55 V. A part whose own
offset sits at the edge of the trim span is trimmed to code 0 or 127, and
its trimmed offset then moves by the change of the nominal part's offset at
that code. The table below gives that shift at the worse of the two end
codes and the resulting VREF tolerance.

==============================  ======  ======  ======  ======  ======
Figure                          tt      ss      ff      ff_lv   ss_rcl
==============================  ======  ======  ======  ======  ======
Trim step at 0.5 V (uV)         196.6   200.4   194.2   193.4   200.3
Offset shift, VREF 0.45 V (mV)  1.244   1.288   1.220   1.219   1.288
Offset shift, VREF 0.55 V (mV)  −1.250  −1.299  −1.223  −1.223  −1.299
VREF tolerance (%)              3.21    3.08    3.29    3.30    3.08
==============================  ======  ======  ======  ======  ======

The tolerance rests on the following assumptions:

- the mismatch offset is a fixed input voltage that does not scale with
  VREF, as the kit models mismatch;
- the trim at 0.5 V leaves at most half a code step, so 0.5 mV less half a
  step is left for the VREF error;
- the shift is linear in the relative VREF difference, which the two
  levels confirm within 1 %.

VREF must therefore stay within ±3.0 % of the 0.5 V used at trim for the
0.5 mV offset row to hold for a part at the edge of the span. A part that
needed less correction tolerates proportionally more.

4. Output swing
===============

VSP − VSN is ramped from 0 to 170 mV in 2 ms with VSN at 0.3 V and at
VDD − 0.15 V, at VDD 3.0 V and 3.6 V. The figure is the largest VOUT that
stays within 1 % of 20·(VSP − VSN) + VREF, walking up from the point where
the ideal output reaches 1.5 V. The walk starts there because near VREF
1 % is only 5 mV, which the nominal part's untrimmed offset at code 64
(up to 6.9 mV at the output, section 5) can exceed. The table below gives the worse of the
two common modes (swing_30_v, swing_36_v).

=================  ======  ======  ======  ======  ======
Largest VOUT (V)   tt      ss      ff      ff_lv   ss_rcl
=================  ======  ======  ======  ======  ======
VDD = 3.0 V        2.914   2.908   2.918   2.918   2.925
VDD = 3.6 V        3.478   3.454   3.488   3.488   3.493
=================  ======  ======  ======  ======  ======

The curves are kept in the run folder
(build/signoff/recalsense/spec/swing/CORNER/swing_1.dat to swing_4.dat,
for 3.0 V with VSN at 0.3 V and at VDD − 0.15 V, then the same at 3.6 V).
Each holds time, VDD, VSP, VSN, VREF and VOUT. In overload VOUT flattens
48 mV to 59 mV below VDD at 3.0 V and 78 mV to 100 mV below it at 3.6 V,
with no fold-back up to 170 mV. Before the output current limit was added
the output flattened 10 mV to 14 mV below VDD. Once MP leaves saturation
its sense copy reads up to twice its share, so the limit starts to act
near the top of the swing at about a quarter of its threshold. The specified output range ends at 2.5 V, so the output
keeps at least 0.40 V of headroom.

5. Sense pins above VDD
=======================

The specified shunt common mode ends at VDD. The table below gives the
output error with VSP at VDD and above it, 50 mV across the shunt. The
first row is VOUT − (20·(VSP − VSN) + VREF) at VSP = VDD, which holds the
nominal part's untrimmed code-64 offset. The other rows give how far the
error has moved from that first row.

=====================  ======  ======  ======  ======  ======
Output error (mV)      tt      ss      ff      ff_lv   ss_rcl
=====================  ======  ======  ======  ======  ======
VSP = VDD              5.18    4.07    6.91    5.86    3.72
VDD + 0.1 V, change    0.06    0.01    0.50    5.01    0.01
VDD + 0.15 V, change   0.11    0.01    1.47    35.2    0.02
VDD + 0.2 V, change    0.21    0.02    6.04    150.6   0.02
=====================  ======  ======  ======  ======  ======

Fast devices at 85 °C and 3.0 V are the worst case. The sense pins can be
taken to VDD + 0.1 V at the cost of 5 mV at the output (0.25 mV at the
input), and the absolute range of the sense pins in operation is 0.3 V to
VDD + 0.1 V. Beyond that the error grows steeply at ff_lv. No stress above
these levels was simulated.

6. Shutdown
===========

With EN low the bias, the amplifier and the trim DAC are off, but the
difference network still connects the sense pins to VREF and to VOUT. The
bench sets EN through 1 kOhm at VIL = 0.3·VDD, with TRIM6 at VIH and the
other trim pins at VIL, and again with every pin at its rail. The two sets
of levels give the same figures to five digits, so one table serves both.
The table below gives the currents and VOUT at three shunt common modes,
50 mV across the shunt.

=====================  ======  ======  ======  ======  ======
Figure                 tt      ss      ff      ff_lv   ss_rcl
=====================  ======  ======  ======  ======  ======
VSP = 0.35 V
VSP current (uA)       −0.36   −0.33   −0.40   −0.40   −0.43
VSN current (uA)       0.70    0.64    0.78    0.78    0.84
VREF current (uA)      0.36    0.33    0.40    0.40    0.43
VOUT (mV)              7.0     6.4     7.8     7.8     8.4
VSP = 1.65 V
VSP current (uA)       2.74    2.49    3.08    3.08    3.33
VSN current (uA)       3.72    3.40    4.18    4.18    4.50
VREF current (uA)      −2.74   −2.49   −3.08   −3.08   −3.33
VOUT (mV)              37.2    34.0    41.8    41.8    45.0
VSP = VDD
VSP current (uA)       6.67    5.42    8.31    6.71    7.24
VSN current (uA)       7.56    6.26    9.27    7.71    8.30
VREF current (uA)      −6.67   −5.42   −8.31   −6.71   −7.24
VOUT (mV)              75.6    62.6    92.7    77.1    83.0
=====================  ======  ======  ======  ======  ======

The VSP current returns through VREF and the VSN current through the VOUT
load, so VOUT equals the VSN current times 10 kOhm. The largest pin current
is 9.27 uA into VSN at ff with VSP = 3.6 V, while the VREF source then sinks
8.31 uA. A VREF source that cannot sink this current will be pulled up
while the part is disabled.

7. Noise at the trim word's end codes
=====================================

The noise bench runs .noise at VSP = 0.35 V, 1.65 V and VDD, each at codes
64, 0 and 127. The rows noise_100k and noise_1k take the worst of all nine,
and the code-64 figures are printed on their own (vn_100k_64_nv and
vn_1k_64_nv). The table below gives both.

==========================  ======  ======  ======  ======  ======
Noise (nV/√Hz)              tt      ss      ff      ff_lv   ss_rcl
==========================  ======  ======  ======  ======  ======
100 kHz, code 64            29.6    27.4    30.4    30.4    23.7
100 kHz, every code         32.6    32.0    32.6    32.6    27.7
1 kHz, code 64              54.2    49.9    56.5    56.3    45.7
1 kHz, every code           59.8    58.3    60.7    60.6    53.5
==========================  ======  ======  ======  ======  ======

At code 64 the MSB's 64 units and the other bits' 63 units sink into
opposite folding nodes, so the noise that the units share from the
VREF/RT converter and its mirror cancels. At codes 0 and 127 all 127 units
sink into one node and that noise adds, which raises the input noise by up
to 4 nV/√Hz at 100 kHz.
The worst, 32.6 nV/√Hz at tt, stays within the 40 nV/√Hz of noise_100k.
