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
The worst sample then gave 73.5 dB (tt) and 73.3 dB (ss). Entry 8 takes this
further.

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

8. CMRR in the tail of the mismatch spread
-------------------------------------------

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

9. CMRR at the ends of the trim span
------------------------------------

cmrr_trim_span (cmrr_span, limit 70 dB, nominal devices) missed at 69.9 dB
(tt), 69.0 dB (ss) and 69.7 dB (ff_lv), and gave 70.8 dB at ff, in
``signoff sim signoff/recalsense.toml cmrr_span --corner tt,ss,ff,ff_lv``.
The codes were 18 and 110, about ±10 mV from code 64. The DAC's current
appears at the input divided by gm1, and gm1 rises by about 10 % over the
common-mode range through the pair's slope factor, so a 10 mV correction
moves by about 1 mV over the sweep. The fix is a tail that holds gm1 flat
against common mode. Until it is in, the row stands in signoff/pending.
