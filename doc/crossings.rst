Crossings of the ranges
=======================

1. Run
------

The locked corners pair slow devices with cold and low supply, and fast
devices with hot and high supply (tt, ss at −40 °C and 3.0 V, ff at 85 °C and
3.6 V, ff_lv at 85 °C and 3.0 V), with the resistors and capacitors at their
typical values. ``make crossings`` runs the shortest bench of each block once
at four corners that cross these directions. They are defined in
signoff/crossings/recalsense_crossings.toml, which includes
signoff/recalsense.toml and its rows.

================  =======  =========  ===========  ==============
Crossing          Process  Temp (°C)  VDD (V)      Res and cap
================  =======  =========  ===========  ==============
ss_cold_lv_rclow  ss       −40        3.0          low
ff_hot_lv_rchigh  ff       85         3.0          high
ff_cold_hv        ff       −40        3.6          typical
ss_hot_hv         ss       85         3.6          typical
================  =======  =========  ===========  ==============

The benches are startup (bias cell and tail loop start-up and wake-up at
three shunt common modes, start-up devices released), ota_ac (amplifier),
loop, noise, short, cmstep and transfer (front end), cmrr_span (trim at the
ends of its span), dac and dacconv (trim DAC), margins (every saturated
device), and gainstep and gaincode (gain trim). The dac and gainstep
benches run their ten fixed-seed mismatch samples at each crossing. The run
is ``make crossings``, that is ``signoff sim
signoff/crossings/recalsense_crossings.toml startup ota_ac loop noise short
cmstep transfer cmrr_span dac dacconv margins gainstep gaincode --corner
<the four> -j 7``.
It was run three times on the schematic with junction areas and the
wire-load estimate (before MNT was widened, after it, and on the final
circuit), then on the drawn core's extraction, before and after the layout
changes of doc/failures.rst item 20, after the repairs of the start-up,
the output and the trim inputs, with the gain trim, and last on the
redrawn core. Section 3 gives the last run.

2. What the first run found
---------------------------

Every row held at every crossing except sat_margin at ss_cold_lv_rclow:
MNT, the sink on the loop's source node ts, had 44.8 mV against the 50 mV
limit at a core common mode of 0.30 V. The low resistor corner raises the
loop current, and with it the pair's gate-source voltage, so the tail node
sits lowest there. MNT was widened to the tail's current density
(doc/failures.rst, item 15), and the crossing became the fifth corner of
signoff/recalsense.toml, so that CI judges every row at it.

3. Figures
----------

The table gives the figures of the last run, ``make crossings`` at commit
a9e6ada0292a, on the redrawn core (doc/layout.rst). Every bench that holds
the core simulates its extraction (capacitance only), with the bias cell,
the trim DAC and the gain trim from their schematics. dac_conv_pm and
dac_conv_settle come from the trim DAC alone, on its schematic, and the
gain trim's step and DNL from the gain trim with twenty network units in
each half. Where a row has mismatch samples the worst sample is given. The
start-up rows are the worst of the shunt common modes VSN = 0.3 V,
VSP = 1.65 V and VSP = VDD, the noise rows the worst of those, of trim
codes 0, 64 and 127 and of GTRIM codes 0 and 63, and the loop rows the
worst of GTRIM codes 0, 32 and 63. The run took 10 minutes on six cores.

==========================  =======  ================  ================  ==========  =========
Row                         Limit    ss_cold_lv_rclow  ff_hot_lv_rchigh  ff_cold_hv  ss_hot_hv
==========================  =======  ================  ================  ==========  =========
transfer_gain (%)           ≤ 1      0.0318            0.00702           0.022       0.0214
ugf_cm_variation (%)        ≤ 15     5.12              3.11              3.31        3.76
trim_span (mV)              ≥ 10     12.7              12.2              12.8        12.3
bandwidth (kHz)             ≥ 400    977               533               711         715
phase_margin (deg)          ≥ 55     70.8              72.8              72.4        71.6
noise_100k (nV/√Hz)         ≤ 40     27.9              37.9              30.5        35.2
noise_1k (nV/√Hz)           ≤ 150    53.6              66.3              57          63.3
startup_fast (µs)           ≤ 50     3.28              4.78              3.83        3.93
startup_slow (µs)           ≤ 50     0                 0                 0           0
dac_dnl (LSB)               ≤ 0.5    0.299             0.228             0.322       0.203
cmrr_trim_span (dB)         ≥ 70     77.6              80.9              80.7        83.5
dac_conv_pm (deg)           ≥ 55     86.8              87.2              87.1        87
dac_conv_settle (µs)        ≤ 25     11.5              14.2              12.7        13
en_wakeup (µs)              ≤ 50     3.94              5.34              4.1         4.48
en_pulse (µs)               ≤ 50     5.9               7.34              6.16        6.46
supply_step (µs)            ≤ 50     1.23              1.52              1.38        1.38
power_down (µA)             ≤ 1      0.0357            0.134             0.19        0.22
startup_released (nA)       ≤ 10     < 0.001           0.0039            < 0.001     0.00114
bw_cm_variation (%)         ≤ 15     5.95              3.76              4.11        4.11
cm_step (mV)                ≤ 25     21.4              18.7              22.9        17.5
sat_margin (mV)             ≥ 50     53.9              69.7              54.1        83
output_short_source (mA)    ≤ 5      2.57              2.34              2.03        2.73
output_short_sink (mA)      ≤ 5      1.53              1.46              1.24        1.8
gain_trim_span (%)          ≥ 1      1.26              1.23              1.25        1.27
gain_trim_step (%)          ≤ 0.05   0.0402            0.0397            0.0397      0.0402
gain_trim_dnl (LSB)         ≤ 0.5    0.136             0.134             0.135       0.135
gain_linearity (%)          ≤ 0.01   0.00242           0.00157           0.00148     0.00202
==========================  =======  ================  ================  ==========  =========

Every row holds at every crossing. cm_step, missed on the previous core
with 29.4 mV at ff_cold_hv (run at a02ad3ad763c), reads 22.9 mV there.
The redrawn core keeps the tail loop's nodes away from the inputs, which
no longer couple to gbr (7.08 fF on INP before), and holds gbr's wiring to
48 fF (65 fF before); crossing_cm_step left signoff/pending
(doc/failures.rst, item 28).

The noise at 100 kHz is highest at ff_hot_lv_rchigh, 37.9 nV/√Hz, where
the high resistor corner raises the network's own noise; the datasheet's
headline takes this figure. The design targets of the tail loop, read
from the same run: the spread of gm1 (gm1_spread_pct, \|A\|·f at 600 kHz
over the five core common modes of ota_ac) is 3.40 %, 1.83 %, 2.76 % and
1.97 %, against a target of 3 %, and the spread of the front end's
bandwidth over the shunt common mode is the bw_cm_variation row above,
against a target of 5 %. Both targets are missed at ss_cold_lv_rclow, by
0.4 and 0.95 points, the second the worst of the three GTRIM codes. There
the pair runs coldest at its largest current, nearest strong inversion,
where the loop's weak-inversion law holds least; doc/failures.rst (items
9 and 16) gives the attempts.

The lowest bandwidth is at ff_hot_lv_rchigh, where the high resistor corner
lowers gm1 = 16·ln 16/R and the high capacitor corner raises the Miller
capacitors; the highest is at ss_cold_lv_rclow for the opposite reasons.
The tightest DAC sample is at ff_cold_hv, 0.32 LSB. The tightest
saturation margins are the tail reference XMR at ss_cold_lv_rclow,
53.9 mV at the bottom of the range, and MB (XMB1) at ff_cold_hv, 54.1 mV
at the top.

4. Gain trim
------------

The gain trim's rows are in the table of section 3. Before that run, its
benches and the loop and noise benches were run once at the three other
crossings, ``signoff sim signoff/crossings/recalsense_crossings.toml
gainstep gaincode loop noise --corner ff_hot_lv_rchigh,ff_cold_hv,ss_hot_hv
-j 4`` at 4427eb5, with the same figures and the linearity read at all
three common modes (0.0020 % at worst, ss_hot_hv). The capacitance of the
paths peaks the loop slightly (doc/failures.rst, item 26), so the bandwidth
rises with the code and the phase margin falls by about 1.3° from code 32
to code 63. The noise at 100 kHz rose from 37.7 to 37.9 nV/√Hz at
ff_hot_lv_rchigh, mostly from the 0.35 kΩ series resistors at the sense
pins.
