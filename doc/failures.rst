Design failures
===============

Each entry gives what failed, in which run, the cause and the fix. Figures
are from the schematic unless an entry says otherwise.

1. Bias stuck on its start-up device
------------------------------------

The first bias cell ran at 9.3 µA instead of 5 µA at tt, and its current did
not move when RB was nearly doubled (dc operating point of the core with the
bias, ngspice at tt). The start-up sense device (w = 2, l = 1) had NB only
50 mV above its threshold and could not pull the start-up node low against
the pull-up, so the start-up device stayed on and forced current into PB.
The sense device was widened to w = 10 and the pull-up made two w = 0.42,
l = 20 devices in series. The start-up node now sits at 10 mV and RB sets the
current (5.2 µA with RB at l = 48).

VOUT settled to the right value while the start-up device was stuck on, so the
settling rows could not see this failure. The startup testbench therefore
prints the start-up device's drain current once VOUT has settled after each
supply ramp (su_bias_fast_na, su_bias_slow_na), and the row startup_released
holds the worst of them to 10 nA at every corner.

2. Tail headroom at the bottom of the range
-------------------------------------------

The plan assumed 130 mV to 150 mV for the tail at a core common mode of
0.30 V (ss, −40 °C). ``make pair-char`` gave 114 mV with four 100 µm fingers
a side and 79 mV with one finger carrying the whole side. With that little
drain voltage the 5 V tail device loses 5 % to 10 % of its current, which
moves gm1 and the unity-gain frequency (item 4). The pair was made eight
fingers a side, which leaves the tail 140 mV, and the tail reference of item 4
removes the loss that remains.

3. Output-branch mirror in triode
---------------------------------

In the first operating point at tt the wide-swing NMOS mirror's sinks had
0.23 V across them against a saturation voltage of 0.34 V. The sinks were
widened from w = 20 to w = 40 (l = 4) and the NC diode narrowed, which puts
0.31 V across the sinks at tt and 0.22 V at ss with 0.16 V of saturation
voltage, and leaves the output cascode 0.36 V at ff_lv.

4. Unity-gain frequency spread over common mode
-----------------------------------------------

ugf_cm_variation (ota_ac, limit 15 %) missed at two corners of the first
circuit. Three runs are recorded here, each with ``signoff sim
signoff/recalsense.toml ota_ac`` at every corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - tt
     - ss
     - ff
     - ff_lv
   * - first circuit
     - four pair fingers a side, tail 700/4 on NB, folding sources 220/4
     - 14.0 %
     - 18.8 %
     - 10.5 %
     - 17.9 %
   * - attempt 1
     - eight pair fingers a side, folding sources 440/4 from a 40/4 PB unit,
       PC diode 13/8 instead of 8/8
     - 13.6 %
     - 17.4 %
     - 12.0 %
     - 10.4 %
   * - attempt 2
     - tail reference with its drain held at the tail voltage
     - 10.9 %
     - 10.6 %
     - 10.3 %
     - 9.0 %

At ff_lv the first circuit's folding sources took 0.41 V at ff and 85 °C,
where the bias current is 34 % above nominal, and the pair was left 0.06 V to
0.08 V at a core common mode of 2.9 V, so the unity-gain frequency fell by
15 % at the top of the range. A wider folding source and a PC diode of lower
current density cut that drop to 0.16 V (ss) to 0.29 V (ff_lv), which tracks
the folding sources' saturation voltage, and fixed ff_lv.

At ss the bottom of the range stayed 9 % low, because the tail lost current
with 0.14 V across it. The tail is now mirrored from a reference an eighth of
its size whose drain is held at the tail voltage by two native fingers that
copy the pair's gate-source voltage, one on each input. At a low common mode
the reference and the tail then see the same drain voltage and carry the same
current, and above about 0.6 V the natives are fully on and the reference is
a plain diode. The tail current at ss now varies by 1.8 % over the range
instead of 8.2 %. About 8 % from the slope factor remains, against the plan's
budget of 7 %.

5. CMRR of one mismatch sample
------------------------------

cmrr_dc (cmrr, limit 70 dB, 10 samples) missed at 69.7 dB (tt), 69.6 dB (ss)
and 69.9 dB (ff), each in sample 1, with R1a and R1b of one unit each. The
kit gives a unit of w = 1, l = 60.4 a body mismatch of 0.27 % and a head
mismatch of about 0.1 %, so the ratio error was about 0.4 % one sigma, not
the 0.18 % of the plan. R1a and R1b are now two parallel strings of two units
each, four times the area at the same value, and R2 stays 20 units in series.
The worst sample now gives 73.5 dB (tt) and 73.3 dB (ss).

6. Trim DAC unit width and converter follower
---------------------------------------------

With a unit sink of w = 2 the low bits of the trim DAC fell into other width
bins of the 5 V NMOS model, which gave a systematic DNL of 0.52 LSB at tt
without mismatch (dacconv). The unit was made w = 8, l = 20, and the
systematic DNL is below 0.09 LSB at every corner. A 5 V NMOS follower in the
VREF/RT converter left the amplifier's output device 0.36 V and the loop only
38 dB of gain, so the follower is a native device, which gives 44 dB.

7. Converter tail current from NB
---------------------------------

The converter's tail device (w = 10, l = 4) was sized against an NB diode of
w = 50, while the bias cell's NB diode is w = 100, l = 4, so the tail ran at
0.5 µA instead of 1 µA. The device is now w = 20.

8. Enable and trim pins at CMOS input levels
--------------------------------------------

pin_levels (pins, limit 10 mV) missed at three corners when EN and TRIM6..TRIM0
were driven at VIH = 0.7 VDD and VIL = 0.3 VDD. The runs were ``signoff sim
signoff/recalsense.toml pins`` at each corner on the circuit before the fix.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
     - ff_lv
   * - VOUT shift, before the fix
     - 62.6 mV
     - 0.30 mV
     - 365 mV
     - 109 mV
   * - supply less load, before the fix
     - 290 µA
     - 181 µA
     - 447 µA
     - 358 µA
   * - supply less load, pins at the rails, before and after
     - 270 µA
     - 179 µA
     - 384 µA
     - 352 µA
   * - VOUT shift, after the fix
     - < 0.001 mV
     - < 0.001 mV
     - < 0.001 mV
     - < 0.001 mV
   * - supply less load, after the fix
     - 271 µA
     - 179 µA
     - 386 µA
     - 352 µA

The ota's output gate pull-up (XPA) and the pull-up of its class-AB bias
(XPVP) took their gates from the EN pin itself. At 0.7 VDD their gate-source
voltage was 0.3 VDD, enough to turn them partly on at every corner but ss,
which pulled VOUT low. Every pin also drove minimum inverters (w = 1 and 2,
l = 0.5) in several blocks, which conducted through both devices at 0.3 VDD
and 0.7 VDD and cost up to 63 µA at ff. With EN at VIL the part was not fully
off and drew from 4 µA (ss) to 258 µA (ff).

Each pin now drives one input inverter of w = 1 and 2, l = 20, followed by two
minimum inverters, so every internal node sees a full-swing signal. EN is
buffered once in the bias cell, whose ENT and ENB ports feed the ota and the
trim DAC in place of their own EN decoders. The runs after the fix are the
same command on the present circuit. The input stages now add at most 1.3 µA
at ff, and with EN at VIL the IP draws 1.5 µA at ff and 0.03 µA at ss.

The sampled rows moved with this change although no device in the signal
path changed. In ``signoff run signoff/recalsense.toml`` the worst cmrr_dc
sample went from 73.5 dB (sample 10) to 75.0 dB (sample 4) at tt, and
dac_dnl from 0.25 LSB to 0.30 LSB. The fixed seeds' mismatch draws are dealt
to the devices in netlist order, so adding or removing any device gives every
sample new draws. One grounded dummy device added to the earlier ota alone
moved the worst cmrr_dc sample from 73.5 dB to 77.2 dB (cmrr at tt, 10
samples, on a copy that was not kept). Ten samples therefore give a spread
of a few dB on such a row from one netlist edit to the next.

9. gm1 moving with the slope factor
-----------------------------------

With a constant tail the pair's gm1 rose with the common mode, because the
slope factor of the substrate-tied native falls as its source rises. The
gain-bandwidth product \|A\|·f at 600 kHz (ota_ac) moved 9.9 % at tt, and the
front end's bandwidth 12 % to 14 %. Through gm1 the trim DAC's correction
became a common-mode-dependent offset. The tail is now set by a replica
loop of natives with a resistor between their gates (doc/tail_loop.rst).
Each attempt below was run with ``signoff sim signoff/recalsense.toml
ota_ac --corner C`` on the schematic. The figure is the spread of \|A\|·f at
600 kHz over the five core common modes, except for attempts 1 and 2, whose
runs kept only ugf_variation_pct (the larger of that spread and the
crossing's). A dash marks a corner that was not run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
     - ff_lv
   * - constant tail
     - the first cut
     - 9.9 %
     - −
     - −
     - −
   * - 1
     - loop as reviewed: MA one finger at 2 IB, MB eight fingers at IB with
       its drain on the PMOS diode
     - 24.3 %
     - −
     - −
     - −
   * - 2
     - native cascode MK on MB's drain
     - 9.7 %
     - −
     - −
     - −
   * - 3
     - l = 8 PMOS and l = 20 NMOS loop mirrors
     - 8.5 %
     - −
     - −
     - −
   * - 4
     - MA at 8 IB, MB two fingers, so the span is centred on the pair
     - 3.8 %
     - −
     - −
     - −
   * - 5
     - MA at 16 IB, MB one finger (MA at eight times the pair's density, MB
       at half)
     - 2.1 %
     - loop lost at the top
     - 3.1 %
     - 2.6 %
   * - 6
     - MNT with its own l = 20 reference and one IB into MW, VC diode at
       half density, MW one finger with a 3 pF capacitor on VC
     - 1.6 %
     - 3.1 %
     - 3.3 %
     - 2.5 %
   * - 7
     - loop sinks w = 40 instead of w = 100 (common-mode steps, item 10)
     - 1.6 %
     - 3.1 %
     - 3.9 %
     - 3.2 %
   * - 8
     - R0 lifts MA's drain and MK's gate, MW w = 20, VC diode at the loop's
       density, MNT l = 10 (saturation margins, item 12)
     - 2.2 %
     - 3.4 %
     - 2.6 %
     - 2.1 %

The first loop failed for three reasons. MB's drain sat on the PMOS diode,
so its drain-source voltage fell from 1.9 V to 0.4 V over the range and
drain-induced barrier lowering moved its threshold by several millivolts
against a 100 mV gate difference. The sink on gbr (l = 8) gained 3.5 % as
its drain rose. And with MA at the pair's density and MB sixteen times below
it, the pair sat at the edge of the span, where the replica's effective
slope factor fell faster than the pair's. Centring the span on the pair
(attempt 4) and then just above it (attempt 5) fixed most of the spread.

At ss the loop fell to a low-current state at the top of the range
(attempt 5). VC sat at the same level as pg, so ts could float up to pg
once MW stopped conducting, MB lost its drain voltage and IB fell to
0.18 µA. MW now always takes one IB from the tail, so its gate-source
voltage holds ts at least 0.3 V below pg.

The 3 % target is met at tt, ff and ff_lv and missed by 0.4 points at ss
(attempt 8). Cold, the pair's gm/ID keeps rising above the clamp, where the
loop current is frozen, and hot, the loop overcompensates over the lower
part of the range, so the best centre of the replica span moves with
temperature, and the clamp had to come down for the saturation margins of
item 12. The next step would hold MA and MB at equal drain-source voltage of
about 0.3 V, which a run with an ideal 0.4 V level shift gave within 1.5 %
at every corner. The bandwidth target (5 %) is met at every corner: 3.9 %
(tt), 4.8 % (ss), 3.0 % (ff) and 3.6 % (ff_lv) in bench loop.

10. Tail loop upset by a common-mode step
-----------------------------------------

A shunt common-mode step from VDD to 0.35 V in 1 µs (tt, transient of the
loop deck) made the loop current surge sixteenfold and ring for 4 µs, and
VOUT moved by −170 mV and +115 mV where the constant tail had moved it by
10 mV. While gbr slews at 3 V/µs, its capacitance to ground (0.17 pF, mostly
the drain of a w = 100 sink) discharges into the sink and takes current
from R. The gate difference shrinks by about 40 mV, MB's current multiplies,
and the sink, which follows IB, then cuts MB off. Capacitors from rga and gbr
to ts did not help, because the charge goes to ground, not to ts. The sinks
were made w = 40, l = 20, which cuts that capacitance by 2.5 times, and a
3 pF capacitor on VC holds MW's gate. The bench cmstep now steps the common
mode both ways with 1 µs edges, and row cm_step holds VOUT within 25 mV of
its settled value: 14 mV (tt), 19 mV (ss), 10 mV (ff) and 10 mV (ff_lv),
against 9.5 mV for the constant tail at tt and ss.

11. Node and instance names shared with the output stage
--------------------------------------------------------

The first replica loop named its diode node ga, which is also the gate of
the output PMOS, so the amplifier's output railed and ota_ac found no
crossing. A later switch was named XMS1, a name the class-AB stack already
used. ngspice gave no error, and the figures did not change when it was
renamed. The loop's nodes now start with r, l or t, and every instance name in
the ota is unique.

12. Saturation margins of the tail loop
---------------------------------------

The margins bench (row sat_margin, 50 mV) found four devices of the tail
loop short at the first run: MK 2 mV (ff_lv, top of the range), MA 17 mV (ff,
common mode 0.30 V), MB 23 mV to 32 mV (every corner) and MNT 37 mV (ss,
0.30 V). MK held MB's drain only about 0.1 V above ts. MA is a native diode,
whose threshold is near zero hot, so its drain-source voltage of 0.125 V
barely cleared its saturation voltage of 0.107 V. At the clamp MB and MK
shared 0.17 V, because VC sat higher than pg. MNT had 0.14 V at the bottom
of the range at ss. Two units of R (R0) now carry IB from MA's drain to its
gate, which lifts MA's drain and MK's gate by half the gate difference, MW
is one 20 µm finger and VC's diode has the loop's own density, so MW's
gate-source voltage leaves MB and MK 0.3 V or more, and MNT is l = 10 at
half the density. The smallest margins are now 69.9 mV (tt), 54.0 mV (ss),
79.5 mV (ff) and 71.0 mV (ff_lv), in ``signoff sim signoff/recalsense.toml
margins --corner C``. The gm1 spread moved to 2.2 % (tt), 3.4 % (ss), 2.6 %
(ff) and 2.1 % (ff_lv).

13. CMRR in the tail of the mismatch spread
--------------------------------------------

A 300-sample record of the cmrr deck at tt, untrimmed at code 64 with R1 as in
entry 5, gave a median of 84 dB, four samples below 72 dB, 31 below 75 dB and
one at 68.7 dB, so the 70 dB row held only for the ten fixed seeds. By the
kit's mismatch parameters a w = 1 unit spreads 0.28 % one sigma, and the ratio
error of R2a/R1a against R2b/R1b came to about 0.21 %, which puts 3σ at 70 dB.
Every res_high_po was moved to the drawable 1.41 µm width (l = 85.63 µm for
the 20 kΩ unit), where a unit spreads 0.19 %, and R1a and R1b became four
parallel strings of four units. The ratio error is now 0.09 % one sigma, or
44 µV/V of input-referred common-mode gain.

The trimmed part was then run with ``signoff sim signoff/recalsense.toml cmrr
--corner tt --samples 100``. The common-mode gain had a mean of +2.0 µV/V and
a sigma of 46.6 µV/V, so mean plus 3σ is 142 µV/V (−77.0 dB). The worst
sample gave 76.4 dB and the median 91.1 dB. The larger resistor area cost
2.1° to 2.5° of phase margin (77.3°, 78.4° and 76.2° at tt, ss and ff in
``signoff sim signoff/recalsense.toml loop --corner tt,ss,ff``), and the
bandwidth is at least 568 kHz, against 538 kHz before.

14. CMRR at the ends of the trim span
-------------------------------------

cmrr_trim_span (cmrr_span, limit 70 dB, nominal devices) missed at 69.9 dB
(tt), 69.0 dB (ss) and 69.7 dB (ff_lv), and gave 70.8 dB at ff, in
``signoff sim signoff/recalsense.toml cmrr_span --corner tt,ss,ff,ff_lv``.
The codes were 18 and 110, about ±10 mV from code 64. The DAC's current
appears at the input divided by gm1, and gm1 rises by about 10 % over the
common-mode range through the pair's slope factor, so a 10 mV correction
moves by about 1 mV over the sweep. The fix is the tail loop of item 9, which holds gm1
flat against common mode. With it the row gives 81.7 dB (tt), 77.6 dB (ss),
83.5 dB (ff) and 80.5 dB (ff_lv) at codes 13 to 14 and 114 to 115, in
``signoff sim signoff/recalsense.toml cmrr_span --corner tt,ss,ff,ff_lv``.

15. Tail sink short of margin at a crossing
-------------------------------------------

``make crossings`` (schematic) missed sat_margin at the crossing of ss,
−40 °C and 3.0 V with the resistors and capacitors at their low corner:
MNT, the sink on ts, had 44.8 mV, with 0.130 V across it and a saturation
voltage of 0.085 V at a core common mode of 0.30 V. The low resistor corner
raises IB, and so the pair's gate-source voltage, and the cold slow natives
add to it, so the tail node sits lowest at this crossing. MNT ran at about
half the tail's current density. It is now twice as wide (w = 720, l = 10,
with its reference MNS w = 40 to keep 18·IB), at the tail's density, and has
64.2 mV there (``signoff sim signoff/crossings/recalsense_crossings.toml
margins --corner ss_cold_lv_rclow``). The crossing is kept as the corner
ss_cold_lv_rclow of signoff/recalsense.toml, so every row is judged there in
CI.

16. Bandwidth spread over the common mode after the resistor move
-----------------------------------------------------------------

The full run after item 15 (``signoff run signoff/recalsense.toml``,
schematic) gave a spread of the front end's −3 dB bandwidth over the shunt
common mode (loop, bw_spread_pct) of 4.3 % (tt), 5.4 % (ss), 3.0 % (ff),
3.5 % (ff_lv) and 5.8 % (ss_cold_lv_rclow), against the 5 % design target,
which the tail loop had met at the four locked corners before the resistors
moved to 1.41 µm (item 9). The row bw_cm_variation (15 %) holds. The
loop's crossover spread at ss is 3.3 %, close to the gm1 spread of 3.4 %,
and the rest comes from the phase margin: it moves by about 1° over the
common mode (77.5° to 78.5° at ss), and with it the ratio of the closed
loop's bandwidth to the crossover (1.28 to 1.32). The wider resistors'
capacitance cost 2° of phase margin (item 13), which made that ratio more
sensitive. A larger Miller capacitor lowers the crossover against the
non-dominant poles, so the margin moves less. Each attempt below was run
with ``signoff sim signoff/recalsense.toml loop ota_ac --corner
tt,ss,ss_cold_lv_rclow,ff_lv`` on the schematic; bandwidth is the worst
over the corners run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Miller capacitors
     - spread, ss
     - spread, ss_cold_lv_rclow
     - bandwidth, ss
   * - before
     - 3.0 pF (w = l = 38.7)
     - 5.42 %
     - 5.85 %
     - 667 kHz
   * - 1
     - 3.8 pF (w = l = 43.27)
     - 4.62 %
     - 5.01 %
     - 507 kHz
   * - 2
     - 4.5 pF (w = l = 47.4)
     - 4.41 %
     - 4.58 %
     - 408 kHz
   * - 3
     - 3.9 pF (w = l = 44.12), the whole run
     - 4.77 %
     - 5.16 %
     - 484 kHz

Attempt 2 meets the target everywhere but leaves 2 % of the 400 kHz
bandwidth limit, which the extracted layout must still meet. Attempt 3 was
not better than attempt 1, because the spread at ss_cold_lv_rclow does not
fall steadily with the capacitor; the loop bench samples 20 points a decade,
which leaves a few tenths of a percent of uncertainty in a 5 % spread. The
part keeps attempt 1: the target is met at the four locked corners and
missed by 0.01 points at ss_cold_lv_rclow, where the gm1 spread is 3.4 %
too, and the bandwidth keeps 27 % above its limit. The gm1 and bandwidth
targets stand in signoff/pending with these figures.

17. PMOS wells floating in the first LVS of the core
----------------------------------------------------

The first LVS of the drawn core (``signoff extract signoff/core.toml
recalsense_core``) found 43 nets against 41: the bodies of all 21 PMOS
devices sat on two unnamed well nets. The script chose each row's tap
strips from the row's own kind, so the NMOS rows got n-type taps on the
substrate and the PMOS rows p-type taps inside their well. The n-wells were
left floating, and the substrate was tied only through the resistor
array's guard ring. The tap kind is now the opposite of the devices' kind.
The match came with the next run.

18. MIM capacitors clipped at 30 µm
-----------------------------------

The next LVS matched every net but failed on three capacitors: XCC1 and
XCC2 (schematic 1872 µm²) and XCV (1498 µm²) came out at 900 µm². The
kit's Magic generator draws no MIM side longer than 30 µm, and clips larger
values without a message. Each is now four units in the schematic and in
the layout: w = l = 21.635 µm for the Miller capacitors, 19.35 µm for XCV.
The four units carry about 2 % more perimeter capacitance than one square
of the same area. The Miller units of XCC1 and XCC2 alternate in the row
(A B A B B A B A).

19. First DRC of the core
-------------------------

The first ``signoff run signoff/core.toml --only drc`` found two rules.
The via that takes each MIM top plate down to its track sat 0.64 µm below
the bottom plate, against 1.34 µm from the top plate (capm.11) and 1.2 µm
from the bottom plate (capm.2b_a). The tab now ends 1.6 µm below the plate.
A net with one terminal in a channel, such as FB, got a 0.4 µm square of
metal4, under the 0.24 µm² minimum (m4.4a, KLayout and Magic); every
track is now at least 0.6 µm long. The following run was clean in both
decks.

20. Common-mode step on the extracted core
------------------------------------------

The first run of every row on the extracted core (``signoff sim
signoff/recalsense.toml ... --corner tt``) missed one row: cm_step read
44.8 mV against 25 mV, where the schematic read 12.9 mV. Every other row
held. Running the cmstep deck with the extracted capacitance of one group
of nets removed at a time pointed at the tail loop: without the loop's
nets the glitch was 11.5 mV, and gbr (the foot of the loop's resistor R,
147 fF of wiring) and the sink gates ng and nt carried most of it. Ideal
capacitors added to gbr raised the glitch whatever their other end: 20 fF
to VSS added 10.5 mV at ff_cold_hv, 20 fF to ts added 1 mV, and 25 fF to
each input added 60 mV. The node's capacitance slows the loop while the
common mode slews, so the cure is less capacitance on the loop's nodes,
and on gbr most of all.

The attempts, with the worst glitch of the five CI corners and, where
run, of the crossings (``make crossings`` corners, cmstep only):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change to the layout
     - CI corners
     - Crossings
   * - first
     - tracks at 0.8 µm pitch, rows centred, loop devices spread
     - 44.8 mV (tt)
     - not run
   * - 1
     - 1.2 µm pitch, the loop's devices in rows aligned to the spines
     - 24.6 mV (tt)
     - not run
   * - 2
     - the loop's resistor string turned so that rx, rga and gbr land on the natives' side
     - 23.5 mV (tt)
     - 31.7 mV (ff_cold_hv)
   * - 3
     - the loop's spines nearest the rows, MNB at the end of its row
     - 23.4 mV (tt)
     - not run
   * - 4
     - the loop's tracks next to the supply track, an empty level from the rest
     - 26.6 mV (tt), gbr to rga 29 fF
     - not run
   * - 5
     - gbr alone next to the supply track
     - 27.6 mV (tt), gbr to VSS 43 fF
     - not run
   * - 6
     - gbr's spine up through the pair rows, MNB moved into the second pair row
     - 31.2 mV (tt), ng to INP 12 fF
     - 36.4 mV (ff_cold_hv)
   * - 7
     - the loop's PMOS mirror in its own row over the loop's sinks
     - 21.8 mV (tt)
     - 28.5 mV (ff_cold_hv)
   * - 8
     - gbr with empty neighbours on both sides, in tracks and spines
     - 21.2 mV (tt)
     - 27.7 mV (ff_cold_hv)
   * - 9
     - on 8, gbr's spine just right of the pair rows, MNB at the left end of its row
     - 23.0 mV (tt), gbr 43 fF
     - 27.5 mV (ff_cold_hv)

Attempts 4 to 6 and 9 were undone. Attempt 9 cut gbr's wiring from 65 fF
to 43 fF, yet the glitch fell by only 0.2 mV at ff_cold_hv and rose at tt,
because the longer tracks of ng and rx took back what gbr gave; with gbr's
43 fF removed from that extraction the glitch was 18.5 mV. The layout keeps attempt 8, which holds the
row at every CI corner (21.2 mV at tt) and misses it at the crossing
ff_cold_hv (ff, −40 °C, 3.6 V) with 27.7 mV, where the schematic with the
wire-load estimate read 15.3 mV. gbr still has 65 fF of wiring, 29 fF of
it to VSS.

The size of the effect follows from the loop. While ts slews, gbr is
charged through R (80 kΩ) from rga and lags it by R·C·dV/dt: 80 kΩ, 65 fF
and the core's 2.7 V/µs give 14 mV, against the 82 mV that R drops at
27 °C (IB·R = n·UT·ln 16). The loop reads the lag as a change of its
current and moves the tail by some 15 % until the slew ends. At −40 °C the
drop across R is only 64 mV, and at 3.6 V the step is larger, which is why
ff_cold_hv is the worst crossing. Layout can lower C, but not below the
devices' own capacitance on gbr, which gave the schematic's figures. The
miss stands in signoff/pending as crossing_cm_step. The next step is a
change to the loop that lowers R·C at gbr relative to n·UT·ln 16, which
needs its own review.

21. Model bandwidth from the block runs
---------------------------------------

The first fit of the Verilog-A model put its front-end bandwidth 10 % and
more below the transistors' at tt (``signoff sim signoff/recalsense.toml
model --corner tt``, extracted core), against the 10 % row
model_bandwidth. Three attempts were recorded, with the worst of five shunt
common modes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - bw_error_pct at tt
   * - 1
     - amplifier fitted over every point above a gain of 0.1, the network's feedback factor alone fitted with cin and cr2
     - 10.6 %
   * - 2
     - amplifier fitted down to unity gain only, without the first-stage node capacitance, which the fit drove to zero; network fitted on the feedback and input factors together
     - 6.9 %
   * - 3
     - a capacitance cdiff from INP to INN, fitted with INP's response to both drives
     - 2.1 %

Before attempt 1 the open-loop deck had driven VSP with VSN following it
through the shunt source, so the amplifier saw a common-mode signal and the
fit read gm1 as 25 mS. The drive moved to the shunt source.

Attempt 2 showed the cause of what was left. The loop rebuilt from the
measured open-loop gain and the measured feedback and input factors,
A·α/(1 + A·β), gave 643 kHz against the front end's 687 kHz, so the block
runs missed a path. The pair's gate capacitance reaches INP from INN through
the tail. INP, which the shunt drive does not touch, moved by 2 % to 5 % of
INN between 100 kHz and 800 kHz in the closed front end, near antiphase,
and the model had INP held by cin alone. The model's lumped cdiff (0.59 pF
at tt) carries this path, and the error is 2.1 % to 2.8 % at the five CI
corners.

22. Output current into a short
-------------------------------

With VOUT shorted to VSS through 1 Ω and 100 mV across the shunt, the front
end sourced 31.3 mA at tt, and shorted to VDD with no voltage across the
shunt it sank 16.5 mA (``signoff sim signoff/recalsense.toml short --corner
tt``, extracted core). Nothing bounded the gate drive of MP and MN, and the
specified load needs only 0.25 mA. A current limit was added to the
class-AB stage. A sense copy on each output gate is mirrored against one
bias unit, and the excess drives a clamp on the gate. The rows
output_short_source and output_short_sink hold the current at 5 mA. Each
attempt below was run with ``signoff sim signoff/recalsense.toml short
transfer`` on the extracted core, the short current at the five corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Short current, source / sink, worst corner
     - transfer_gain at tt
   * - 1
     - MP copy w = 1 µm (1/200) on a 1:1 mirror, MN copy w = 1 µm (1/50) on a 4:1 mirror, clamps 16 diodes wide
     - 1.53 / 1.54 mA at tt, the only corner run
     - 1.14 %, missed
   * - 2
     - MP copy w = 10 µm (1/20) on a 10:1 mirror, its clamp 32 diodes wide
     - 2.27 / 1.96 mA (ff_lv)
     - 0.031 %
   * - 3
     - MP copy w = 5 µm (1/40) on a 5:1 mirror
     - 2.17 / 1.96 mA (ff_lv)
     - 0.031 %
   * - 4
     - MP copy's mirror 7:1
     - 3.05 / 1.96 mA (ff_lv)
     - 0.031 %

In attempt 1 the source limit pulled ga back at the top of the swing, and
VOUT reached 2.484 V instead of 2.505 V with 100 mV at the input. The kit's
model gives a 1 µm PMOS almost twice the current density of MP's 25 µm
fingers near threshold (4.28 µA/µm against 2.28 µA/µm at VSG = 1.1 V, tt),
and at VOUT = 2.5 V MP has 0.8 V across it while the copy has 2.3 V. The
copy read 5 µA with MP at 0.3 mA. A copy of 5 µm or more holds the density
of MP within 20 %, and the mirror brings the threshold back above 1 mA.

Attempt 3 halved the copy's share of the quiescent current, but its
operating point at VOUT = 2.5 V, VDD = 3.0 V and ff_lv put 3.9 µA of
mirrored sense current against the 5 µA reference, a margin of 1.3. The
7:1 mirror of attempt 4 brings that to 2.9 µA (margin 1.75) and 2.0 µA at
ss, and leaves the short current at 1.64 times below its row. The supply
current of the idle bench at tt rose from 304.6 µA to 320.1 µA in attempt 2
and to 316.7 µA in attempt 4. Of the 12.1 µA added, the two copies carry
9.5 µA and their mirrors the rest, while MP and MN keep their quiescent
currents at VOUT = VREF (173.0 µA and 125.2 µA at tt) to five digits.

23. Tail loop starved with the sense pins at VDD
------------------------------------------------

With VSP = VDD and VSN = VDD − 0.1 V present before a 1 µs supply ramp,
VOUT settled within 10 mV of 2.505 V only 119 µs after the ramp at tt, and
EN rising at VSP = 3.0 V with the supply up took 125 µs. Both were read on
the schematic with a deck of the start-up bench's sources, not kept. The
start-up bench had powered up and woken the part only at a 1.65 V common
mode, where both take under 4 µs.

The loop's currents in that run showed the cause. With the core's inputs
near VDD the tail sits at 2.7 V, above ts, so ts can only fall through
MNT. After the start-up pulse the loop sat starved, with ts at vc, MW off
and MA + MB equal to MNT's current, and nt far below its final 0.83 V.
nt, the gate of MNT (about 15 pF), was then charged only by the one IB in
eighteen by which MLT exceeds MNS's share, so the loop grew back with a
time constant near 90 µs at a tenth of its current. The start-up detector
on ng had released lsu at about a tenth of the loop current, which the
starved state already passes, and lsu toggled for 70 µs before that. At a
low common mode the tail sinks ts through MW, which is why the old bench
never saw it.

The attempts are listed below. The figures are the worst of the three
shunt common modes (VSN = 0.3 V, VSP = 1.65 V, VSP = VDD) over the five CI
corners, on the schematic from the same decks, and then on the extracted
core from the start-up bench (``signoff sim signoff/recalsense.toml
startup``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 1 µs ramp, EN rising
     - 1 ms ramp
   * - 1
     - XMSN, a follower from VDD on lsu, lifts nt while lsu is high
     - 3.7 µs, 4.0 µs (schematic); 4.0 µs, 7.2 µs (extracted, bench)
     - 45.1 µs at ss_cold_lv_rclow, VSP = VDD (extracted, bench)
   * - 2
     - a detector of the starved state holds lsu up until MW conducts: a quarter-size native replica of MW on vc and ts, level-shifted to lok, in series with the ng detector
     - 3.7 µs, 4.0 µs (schematic); 4.1 µs, 5.2 µs (extracted, ``make signoff``); 4.8 µs, 5.4 µs at the crossings (``make crossings``)
     - settled before the ramp ends at every corner and common mode (schematic and extracted)

Attempt 1 left the slow ramp at VSP = VDD ending in a milder starved state,
ts 0.53 V above its final value, and VOUT took 40 µs to 45 µs after the
ramp to settle. The detector of attempt 2 changes the loop's start-up, so
it was reviewed by reading before it was built (doc/design_review.rst,
section 7). The review shortened lok's pull-down device XMSX to 1 µm so
that lok falls within 1 µs to 3 µs of a starvation, and set XMDU's current
to about 60 nA. The figures of the final circuit on the extracted core are
in the characteristics of the datasheet and in doc/crossings.rst.

24. Trim DAC converter bench after the input gating
---------------------------------------------------

Once the trim input inverters hung from their EN header, the dacconv bench
failed at four corners with "the current still moves at the end of the
transient" (``signoff sim signoff/recalsense.toml dacconv``). The
FOLDP current alternated between 2.2 µA and 7.1 µA at every time step
about the right mean of 4.6 µA at code 100 (ss), while the steering
switches carried a steady 4.64 µA. This is trapezoidal ringing on the
current of the ideal source that holds FOLDP in the bench, not a circuit
fault: with Gear integration the current settles to 4.641 µA with a
peak-to-peak of 0.2 nA. The deck now sets ``method=gear``, and both
converter rows hold at every corner (86.8° at worst, 14.8 µs at worst).
The same run found two names of the post script set twice, so that the
start-up bench's EN edge (120 µs) had replaced the converter's (1 µs). The
start-up names were renamed, and a test now fails on a name set twice.

25. Saturation margins after the repairs
----------------------------------------

The first sign-off run with the repairs (``make signoff``) failed
sat_margin with −1673 mV at ff. The margins bench checks every biased
device, and the new ones that are switches or comparators by design were
read as if they had to be saturated: the trim inputs' EN header and footer
(XTGP, XTGN), the detector replica XMDR and its level shift XMDP, the
series pull-down XMSX, and the current-limit references and clamps (XLPR,
XLNR and their diodes and clamps, in triode or off below the limit). They
joined the bench's exclusions, each group with its reason, and the row
reads 53.2 mV at worst (ss), as before the repairs. The current-limit
mirrors and sense copies and the detector's current sources XMDU and XMDN
stay checked.

26. Model bandwidth with the gain trim
--------------------------------------

With the gain trim in the part, the row model_bandwidth failed at ff,
ff_lv and ss_cold_lv_rclow (``signoff sim signoff/recalsense.toml model``,
extracted core, gain trim from its schematic). The model read 10.8 %,
11.1 % and 10.8 % below the transistors there, and 9.7 % and 9.0 % at tt
and ss. Its network ended R2 directly on VOUT and VREF and had no series
resistor, while in the part each far end of R2 reaches its pin through
about 7 kΩ of trim path at mid-scale, with picofarads of switch and piece
capacitance at the path's nodes and at the pin. That capacitance lags the
feedback and loads VOUT, which peaks the closed loop. The model now
carries both paths and both series resistors, fitted from the gain-trim
block at the run's corner over gain codes 0, 32 and 63 (doc/model.rst,
section 5), and the bandwidth is also compared at codes 0 and 63. The
worst error of the five corners is 2.76 % (ff_lv) in the same command.

27. CI time with the gain trim
------------------------------

With the gain trim in, ``.ci/run`` on a clean clone with an empty HOME
took 40.4 minutes at 8d601e4 (sign-off rows 1445 s, planted faults 870 s,
238 CPU-minutes), against about 19 minutes before and the 20 minutes that
this work aims at. Every run passed. Two causes were measured on a deck of
three operating points of the whole front end at tt
(``ngspice -b`` on a copy of the gaincode bench's run deck, not kept):

- ngspice needs dynamic gmin stepping at nearly every operating point of
  the whole front end, also at the points of a DC sweep, which start from
  the previous solution. The core alone with ideal bias voltages does the
  same. Raising itl1 to 1000, tighter or looser tolerances, rshunt, gmin,
  gminfactor and noopiter changed nothing but the time.
- The gain trim adds 236 devices, and the whole front end's three points
  took 4.41 s against 2.65 s with the block replaced by four resistors.
  Its decoder and pin inverters alone took 1.47 s of the difference, the
  gates and pieces 0.56 s. Every bench that holds the whole front end
  slowed by about the same share.

Attempts:

1. The CMRR sweeps at the gain word's ends left the span bench, which runs
   at every corner, for a bench of their own at tt (the row
   cmrr_trim_span_gain), the untrimmed part's CMRR sweep went to the coarse
   0.2 V step of the reported figures, the gain-code linearity is read at
   the two ends of the common mode only, and the gain-trim bench reads the
   four extremes and not also its own point. Its saving was not measured
   apart from attempt 2.
2. ``make signoff`` passes three times the cores, so that the start-up
   fault keeps four corners at a time beside the five other faults. The
   run of attempts 1 and 2 is the 40.4-minute run above, and the final
   run at 754df51 took the same, 40.4 minutes (rows 1458 s, faults 860 s).
3. KLU in every deck and tester deck but the noise decks solved the three
   points at tt in 1.22 s against 1.65 s with identical results, but the
   loop bench's operating point at ss in signoff/core.toml then failed,
   including ngspice's transient fallback (``.ci/run`` at 76de2c6 stopped
   with ERROR after 7.5 minutes). It was reverted.

The CI time stays in signoff/pending. A leaner decoder, or a start of the
operating point that needs no gmin stepping, is the next step.

A closer look at the operating point, on copies of the transfer bench's
run deck at tt (``ngspice -b`` with ``rusage``, not kept), found where the
time goes. Each operating point of the whole front end takes about 1000
Newton iterations, 6058 for the deck's six, against 4 to 7 for a lone
transistor of each kind. A DC sweep that moves VSP by 1 mV from a solved
point needs gmin stepping again, which gets stuck near a gmin of 1e-7 S.
Tolerances, pivoting, KLU, rshunt and the solver options change nothing.
A .nodeset of every node at the solution brings the point to 7
iterations, and one of the tail loop's nodes with the mirror's and the
output gates' to 48, but a set taken at one common mode helps no other
point of the deck (5000 iterations in all). The core alone with ideal bias
does the same, and so does the core with its tail loop, start-up,
current limit and power-down switches removed, the tail's gate held, the
network ideal and the native model swapped, so the cause lies in the
folded cascode with its class-AB output under the network's feedback. Its
diagnosis is the next step for the CI time.

With the core redrawn (item 28), ``.ci/run`` on a clean clone at 6af3470
took 50.6 minutes (rows 1732 s against 1458 s, planted faults 1133 s
against 860 s, and ``make placement``'s three Magic extractions in about a
minute). The redrawn core's extraction holds 336 transistors and 791
capacitors against 304 and 622, as its mirrors are now split into more
fingers and its network into one cell a unit.

28. Redrawn core: area, tap distance and the common-mode step
-------------------------------------------------------------

The core was redrawn from the layout review's cases (doc/layout.rst). Its
first cut, with the floorplan of doc/layout.rst and the previous router
(one metal4 level a track at 1.2 µm pitch, 3 µm supply tracks 2.2 µm off
the rows, one right-hand column a spine), measured 313 µm by 601 µm
(0.188 mm²) against the 0.12 mm² goal. The channels, not the devices, took
the height: nearly every net in a channel runs out to a spine, so each
takes a level of its own. The steps, each from ``make layout``:

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Area (mm²)
   * - 1
     - tracks at 0.8 µm pitch
     - 0.163
   * - 2
     - MNT in two rows of 20 µm fingers (below), tracks from 1 µm off the rows
     - 0.155
   * - 3
     - odd levels on metal2 under the metal4 tracks
     - 0.145
   * - 4
     - spines with channels that do not overlap share a column, MLT, MLN and MLC moved beside the loop capacitors
     - 0.136
   * - 5
     - supply tracks of 1.5 µm laid over the tap rails, 3 µm supply spines, row 9 balanced about the axis, spines 2 µm from the rows
     - 0.118
   * - 6
     - the mirrored pairs innermost, VSP/VSN and VREF/FB as pairs too
     - 0.1199
   * - 7
     - the folding sources as A B B A | B A A B, the left-hand shield columns 1 µm nearer the edge
     - 0.1194

The first DRC of step 1 failed LU.2 in 22 places: MNT drawn as 40 µm
fingers (to keep one row) left the middle of each finger more than 15 µm
from the tap rails. It went back to 20 µm fingers in two rows, its
reference MNS split between them. Step 4 failed m3.3cd where the 4 µm
supply spine came within 0.4 µm of the last signal column, and step 5
failed m3.6 where a supply stub lands on the track over its own tap, with
no length left. The supply spines now start a pitch further out, and each
stub keeps 0.7 µm of metal3. The NMOS cascode mirror drawn as A B B A | B A A B in 10 µm
fingers, for equal spreads as well as centroids, widened its row by 26 µm
and the core to 0.129 mm², and even with the stack's two NB sinks moved to
the MNT rows it stayed at 0.126 mm²; it went back to A B B A (doc/design_review.rst,
case LR4).

The common-mode step at ff_cold_hv, missed on the previous core with
29.4 mV (item 20, nine attempts there), is the tenth attempt, and it holds:
``make crossings`` at a9e6ada reads 22.9 mV at ff_cold_hv and 21.4 mV at
ss_cold_lv_rclow against 25 mV, and the sign-off of ``.ci/run`` at 6af3470
16.2 mV at tt (22.7 mV before). The inputs no longer couple to the loop's
nodes (INP to gbr 0 fF, was 7.08 fF), the loop's devices and its R sit
together, which cut gbr's wiring from 65 fF to 48 fF, and the inputs'
total capacitance fell by 33 fF to 34 fF a side. crossing_cm_step left signoff/pending.
