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
