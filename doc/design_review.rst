Design review
=============

1. Review of the plan
---------------------

The plan of recalsense was reviewed by reading before any circuit was designed.
Concrete cases were worked through it at the worst corner with the real loads
and parasitics (headroom, input range, stability, start-up, power-down, the
planted faults and the CPU time of the longest run), and its budgets were
recomputed. A fault was kept only where a failing case showed it. Every finding
was fixed in the recalsense architecture, revision 2, and no requirement of the
specification was eased. A second reading of the revised plan found three more
cases, which are given in section 3.

2. Findings
-----------

The findings of the review are listed below with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 2σ sample trimmed at 27 °C and read at −40 °C and 3.0 V had 22 % of its offset back, because the trim step scaled with absolute temperature while every modelled offset term is flat.
     - serious
     - The step is made flat. The bias sets gm1 as a multiple of 1/RB, and Iu = VREF/RT with RT of the same res_high_po. Untrimmed sigma is budgeted at 0.6 mV.
     - trim (offset_trimmed at its four points), dac (step at every corner)
   * - DR2
     - A bias that never starts leaves VOUT flat near 38 mV, so both settling rows passed at once.
     - serious
     - A settling time counts only once VOUT is within 50 mV of 20·(VSP − VSN) + VREF, otherwise the measure fails.
     - startup at every corner, planted fault with the start-up device's gate tied off
   * - DR3
     - Moving Cc to the other output gate cost only 1° to 4° of phase margin, because the floating class-AB pair ties the two gates together.
     - serious
     - The circuit fault draws the compensation capacitor at one unit instead of its full size.
     - loop, planted fault (phase_margin)
   * - DR4
     - The layout fault lived in a configuration of kind models, which runs no DRC, LVS or extraction.
     - serious
     - The drawn core gets its own configuration of kind analog (signoff/core.toml), and the layout fault must fail its lvs.
     - drc, lvs and pex of signoff/core.toml, planted layout fault
   * - DR5
     - With EN low at ff, 85 °C and 3.6 V the output gates floated, and leakage alone could turn the output PMOS on into the load.
     - major
     - The ota pulls both output gates off in power-down, from the enable that the bias cell buffers (ENT, ENB).
     - startup (idd_pd_ua, settle_en_us)
   * - DR6
     - The MSB fault escaped whenever every fixed-seed sample had an offset above −0.4 mV, since such samples still trim with the MSB swapped.
     - major
     - The dac bench reads the step at every single-bit code and at 63/64 and reports dnl_max_lsb, which the MSB fault targets.
     - dac (dac_dnl), planted MSB fault
   * - DR7
     - The unity-gain frequency moved with common mode through the slope factor (1.25 to 1.14 at tt) and through the tail's VDS (0.14 V to 3 V), and neither was budgeted.
     - major
     - A 13 % budget: 7 % slope factor, 4 % tail (VA ≥ 70 V, L ≥ 4 µm) and 2 % poles.
     - ota_ac at every corner, pair_char before the stage is sized
   * - DR8
     - A unity-gain DC loop put VOUT at the input common mode, so at 2.9 V to 3.5 V the ota_ac bench measured an output PMOS in triode.
     - major
     - VOUT is held at 1.5 V at DC through the feedback network, and a large inductor opens the loop for AC.
     - ota_ac
   * - DR9
     - At −40 °C a 6 µA full scale spanned only ±7.8 mV at the input against the ±10 mV required.
     - major
     - A flat 0.19 mV step and a 7 µA full scale span ±12 mV at every corner, held by the row trim_span.
     - dac at every corner
   * - DR10
     - At ff_lv a 0.2 V drop across the folding sources cannot keep gm_p below gm1/2, which needs at least 0.25 V of overdrive.
     - minor
     - The folding sources are budgeted 0.30 V, which the pair's 0.30 V to 0.38 V gate-source voltage at the top of the range allows.
     - ota_ac and transfer at ff_lv
   * - DR11
     - During slewing one folding node must carry the whole tail and half the DAC, more than a 38 µA folding source gives.
     - minor
     - 55 µA per folding source, 260 µA supply in all.
     - function, startup settling
   * - DR12
     - Every model draw inside the span trims to 0.1 mV at 27 °C, so the model's trim yield was 100 % by construction.
     - minor
     - The model carries the step's and the offset's temperature and supply laws and evaluates each draw at the row's four points.
     - model
   * - DR13
     - Taking the shunt common mode as the midpoint puts the core at VDD − 0.07 V, and VREF through 2.65 kΩ alone limits CMRR to 70 dB.
     - minor
     - The shunt common mode is VSP with 0.3 V ≤ VSN ≤ VSP ≤ VDD. Benches use 1 Ω on the sense pins, 10 Ω on VREF, and 1 kΩ with 10 ns edges on digital pins.
     - every bench, cmrr in particular
   * - DR14
     - At ff with a pair length of 2 µm the input node costs 16° and the phase margin falls to 56°.
     - minor
     - The pair keeps L near 1 µm. A matched feed-forward MIM capacitor is placed across each R2 if the margin falls below 60°.
     - loop at every corner

3. Further cases
----------------

The cases found by the second reading are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The drawn core closes its feedback loop inside the cell, because R2a's far end joins the ota output there and VOUT is the only output pin. The extracted phase margin therefore cannot be measured.
     - serious
     - recalsense_core gets a feedback pin FB for R2a's far end, which is joined to VOUT at the top level, where the loop bench inserts its probe.
     - loop (probe between VOUT and FB)
   * - R2
     - The VREF/RT converter in the trim DAC is a feedback amplifier. No DC or AC bench would show it oscillating, and the start-up transient at code 64 hides it.
     - major
     - A project row holds the converter's loop phase margin at every corner with its real gate load, and a transient checks its current after EN rises.
     - dacconv (dac_conv_pm, dac_conv_settle)
   * - R3
     - The open-loop crossing in ota_ac understates how far the unity-gain frequency moves with common mode. The output pole (gm_out near 1 mS into 20 pF, about 8 MHz) compresses the crossing, while the closed loop crosses near 0.6 MHz where the whole movement of gm1 shows.
     - major
     - ota_ac also computes gain times frequency near 600 kHz at each common mode and reports the larger of the two variations as ugf_variation_pct.
     - ota_ac

The three cases were checked against the design as built. R1 holds for the
plan, because the drawn core would have had no node at which to break the
loop. The loop bench now breaks it at FB and gave 78 ° to 81 ° over the
corners with w = 1 µm resistor units, and gives 76 ° to 78 ° with the
1.41 µm units (signoff run). R2 holds for the plan, because no bench exercised the converter's
loop. The dacconv bench gives 87 ° and 11 µs to 15 µs of settling at every
corner. In a copy of the project whose converter tail had its gate grounded,
the bench gave no figure and both rows failed (signoff sim at tt).
R3 holds for a design whose output pole is near 8 MHz. In this design the
class-AB output has about 4 mS of transconductance at tt, so the open-loop crossing moved a little
more than the product at 600 kHz (10.9 % against 9.9 % at tt), and the bench
reports the larger of the two.

4. Changes after simulation
---------------------------

Simulation changed the plan in four places, each recorded with its runs in
doc/failures.rst. The tail is mirrored from a reference whose drain follows
the tail voltage at a low common mode, because the tail had only 80 mV to
140 mV at ss and lost up to 8 % of its current there. The pair has eight
100 µm fingers a side instead of four. The folding sources take 0.16 V to
0.29 V, not 0.30 V, to keep the pair saturated at the top of the range, so
gm_p/gm1 is about 1.1 rather than 0.6. The noise at 100 kHz (31 nV/√Hz worst)
and the untrimmed offset (0.62 mV sigma in signoff run) still meet their rows.
R1a and R1b were first made two parallel strings of two units, because one
unit gave 0.4 % of ratio error one sigma and a CMRR of 69.6 dB in one sample.
They are now four strings of four 1.41 µm units, because a 300-sample record
still reached 68.7 dB, and the CMRR rows judge the trimmed part.

5. Review of the trimmed part
-----------------------------

The first cut met every locked row at trim code 64 with its pins driven
rail to rail. A review of its netlists and benches, with about a hundred
simulations, judged the part as it ships instead: trimmed, and driven by
real logic levels. Its findings are listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The trim correction moved with the common mode. The DAC current becomes an input offset through gm1, and gm1 of the substrate-tied native pair rose about 10 % over the range because its slope factor falls as its source rises. With nominal devices at tt the cmrr deck gave 105.7 dB at code 64 but 69.8 dB at code 16 and about 67 dB at codes 0 and 127, and 7 of 10 samples lost CMRR at their own codes. The bandwidth moved 12 % to 14 % over the shunt common mode.
     - serious
     - The tail is set by a constant-gm replica loop, so that gm1 is a fixed multiple of 1/R (doc/tail_loop.rst, section 6 below). CMRR is judged on the trimmed part, and at the ends of the trim range.
     - ota_ac, loop (bw_cm_variation), cmrr on trimmed samples, cmrr_trim_span
   * - RV2
     - EN and TRIM worked only near the full supply. The ota's output-gate switches took the raw EN pin, so with EN at 1.8 V and VDD at 3.6 V VOUT sat near 10 mV while the bias and DAC drew up to 554 µA. TRIM pins at 1.8 V raised the supply current from 356 µA to 885 µA by shoot-through, and at 1.62 V code 127 read as code 0.
     - serious
     - Each pin drives only its own input stage, and internal nodes take the buffered signal. The pins have specified levels, VIH and VIL, in the pin table.
     - pins (pin_levels, pin_levels_idd)
   * - RV3
     - The start-up bench could not see a bias stuck on its start-up device. The first bias cell ran at 9.3 µA instead of 5 µA, and VOUT still settled.
     - major
     - The startup bench prints the start-up device's current after settling, held below 10 nA.
     - startup (startup_released)
   * - RV4
     - Saturation margins were thin: folding sources 52 mV above VDSAT at ss and −40 °C, NMOS mirror sinks 80 mV, pair 110 mV at ff_lv at the top of the range.
     - minor
     - Every device that must be saturated keeps 50 mV at every corner. The margins bench lists them, and doc/margins.rst gives the tightest.
     - margins (sat_margin)
   * - RV5
     - The kit's Magic generators draw res_high_po only 0.35, 0.69, 1.41, 2.85 or 5.73 µm wide, so RB, RT and the network's w = 1 units could not be drawn as they stood.
     - major
     - Every res_high_po is a 1.41 µm unit under its fixed-width model name.
     - every bench (the netlists)
   * - RV6
     - The CMRR row held only to about 3σ even untrimmed. At 300 samples (tt, code 64) one sample gave 68.7 dB, four fell below 72 dB and 31 below 75 dB.
     - major
     - The network's units and their count are sized so that the input-referred common-mode gain's mean plus 3σ over 300 trimmed samples stays below −70 dB.
     - make mismatch (doc/mismatch.rst), cmrr (cmrr_dc)

6. Review of the constant-gm tail
---------------------------------

The replica loop that sets the tail changes the architecture, so it was
reviewed by reading before it was built, against the specification and the
proposal alone, with small decks of the reviewer's own where a number
needed checking. The cases below are those it found. The proposal had MA
one finger at 2·IB, MB eight fingers at IB with its drain on the loop's
PMOS diode, and a wide switch between the tail and the replica source node.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - MA (a diode, its drain-source voltage equal to its gate-source voltage, 30 mV to 90 mV) and MB (drain at the PMOS diode, 1.8 V falling to 0.25 V) ran at very different drain-source voltages. Drain-induced barrier lowering moved MB's threshold by 14 mV to 17 mV against a 100 mV gate difference, so IB fell 25 % to 32 % over the range and gm1 moved 16 % to 32 %, worse than with the constant tail.
     - serious
     - A native cascode MK, its gate lifted by a resistor R0 that also lifts MA's drain, holds MB's drain about 0.15 V above the replica source node. The replica span was also moved so that MA runs at eight times the pair's density and MB at half, and the mirrors got long channels. gm1 now moves 2.25 % (tt) to 3.44 % (ss) in the final run (doc/tail_loop.rst).
     - ota_ac at every corner, doc/failures.rst item 9
   * - T2
     - A fast common-mode step upset the loop. Rising, the wide switch's gate charge pumped VC above the supply and the clamp was lost, so IB fell 67 % to 83 % for 3 µs to 4 µs. Falling, gbr lagged ts and IB surged threefold to fifteenfold.
     - major
     - The switch is one native finger (now 20 µm, doc/failures.rst item 12) with 3 pF on VC, and the loop's sinks are w = 40 so that gbr's capacitance to ground is small. A bench steps the shunt common mode both ways and holds VOUT within 25 mV.
     - cmstep (cm_step), doc/failures.rst item 10
   * - T3
     - MB's drain room at the clamp rests on a native gate-source voltage that spans about 0.2 V over the corners, 0.13 V at ff, 85 °C and 3.0 V. A zero-current state was found there at the top of the range.
     - minor
     - The sink on ts takes one IB more than the replicas give, so the switch always conducts and its gate-source voltage holds ts at least 0.3 V below pg. The start-up pulls pg down whenever the sink reference is low.
     - ota_ac at ss and ff_lv, startup
   * - T4
     - The proposal gave the loop no power-down path, and its zero state has a gain of 16 at a low common mode.
     - minor
     - EN low holds pg at VDD and the sink references and the start-up node at VSS.
     - startup (power_down, en_wakeup)
   * - T5
     - The pair's current now follows 1/R and may exceed today's 17.5 µA a side, which the folding sources (55 µA) must carry with a slewing side.
     - minor
     - The tail is 32·IB, 35 µA to 40 µA at tt, and the margins bench checks the folding sources at every corner.
     - margins, function

The reviewer's small decks also showed the loop sound in small signal
(loop gain 1.6 to 2.7, phase margin 85° to 97° with 10 pF on pg), the
start-up under 1 µs and 1 ms ramps at three corners, the bottom headroom at
ss and −40 °C, and the cost of freezing the loop above the clamp (1.2 % to
1.5 %). Those decks used their own device sizes, so the project's figures
come from its own benches.

7. Review of the signed-off part
--------------------------------

After every row passed on the extracted core, the part as it ships was
reviewed again, by reading its netlists, layout script, model and trim
routine and with benches that power it up, trim it and load it as a module
tester and an integrator would. The findings are listed below with the run
that now covers each. SR3 concerns the model's large signal and stays open
here. SR5 to SR7 were repaired by the redrawn core of section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - With the sense pins at VDD before a 1 µs supply ramp, VOUT settled 90 µs to 175 µs after the ramp, and EN rising at VSP = 3.0 V took 125 µs to 155 µs. The tail loop sat starved, ts at vc with MW off, and nt charged with one IB in eighteen. The start-up bench powered up only at 1.65 V.
     - serious
     - XMSN lifts nt while the loop's start-up node lsu is high, and a quarter-size replica of MW holds lsu up until MW conducts (doc/failures.rst item 23). The start-up bench powers up at VSN = 0.3 V, VSP = 1.65 V and VSP = VDD with the pins present and ramping, wakes from EN, pulses EN low for 2 µs and steps the supply by 0.3 V at each.
     - startup (startup_fast, startup_slow, en_wakeup, en_pulse, supply_step, startup_released) at every corner and crossing
   * - SR2
     - An offset of ±14 mV, beyond the span, returned code 0 or 127 with 1.5 mV to 1.7 mV left, and one glitched reading left a +4 mV part at code 64, unflagged.
     - serious
     - The code found is read four more times and averaged. The part is rejected when the end code leaves more than half a step, when the check reads and the search disagree by more than half a step, or when more than 0.5 mV is left. The trim and CMRR benches fail on a reject, and the model's trim yield counts rejects as failed draws under seeded tester noise.
     - tests/test_trim.py (span, glitches at every reading, noisy tester), trim, cmrr, model (trim_rejects, trim_p999_mv)
   * - SR3
     - The model neither clips nor slews, and its Miller capacitance and output resistance are typed constants.
     - major
     - Open. The model's swing, slew and current limits are later work.
     - none yet
   * - SR4
     - Noise and bandwidth at ff, 85 °C, 3.0 V with the resistors high (35.2 nV/√Hz, 508 kHz) were worse than the datasheet's headline, which held only at the CI corners.
     - major
     - The noise bench joins the crossings, its figure is the worst of codes 0, 64 and 127, and the datasheet's worst figures are taken over the CI corners and the crossings, each naming its run and commit.
     - make crossings, bench/characteristics.py, noise
   * - SR5
     - INP couples 7.08 fF to gbr against INN's 0.30 fF, which moves cm_step at ff_cold_hv by 3 mV.
     - major
     - The core is redrawn with INP/INN and FOLDP/FOLDN as mirrored pairs between VSS shields, the tail loop apart from the inputs (section 9, L1).
     - input_asymmetry in signoff/core.toml, make crossings (cm_step 22.9 mV at ff_cold_hv)
   * - SR6
     - LVS cannot see placement, and the folded-cascode pairs are not common-centroid.
     - major
     - The matched groups are common centroid, and a placement check reads the GDS, with a planted swap that must fail it (section 9, L2 and L4).
     - make placement, tests/faults/layout_centroid_swap.patch
   * - SR7
     - Magic counts each MIM unit's plate capacitance twice.
     - minor
     - Sized on lone units and on the core, stated in doc/layout.rst section 5, and every row is met with it in place (section 9, L5).
     - make mim-unit, make mim-effect
   * - SR8
     - VOUT shorted to VSS sourced 31.2 mA to 36.7 mA, and shorted to VDD sank 16.4 mA to 17.5 mA.
     - serious
     - A copy of each output device is mirrored against one bias unit and its excess clamps the output gate (doc/failures.rst item 22). Swing, gain, phase margin and bandwidth moved by less than 0.1 %.
     - short (output_short_source, output_short_sink) at every corner
   * - SR9
     - With EN at VIL and the trim pins at VIH or VIL the supply drew 1.57 µA at ff, because the trim input inverters were not gated. With EN low the network still joins the sense pins to VREF and VOUT.
     - major
     - The trim input inverters hang from a header and a footer that EN opens. power_down is judged at the pin levels as well as at the rails. The network stays connected, because opening it would put switches at nodes that follow the common mode, and the sense pins draw the same through it when the part runs. The datasheet gives the pin currents and VOUT in shutdown.
     - startup (power_down), shutdown, doc/integration.rst
   * - SR10
     - The VREF pin current follows the shunt common mode, so a 2.7 kΩ VREF source brings DC CMRR to 69.8 dB, and the trim step scales with VREF.
     - major
     - The datasheet gives the VREF current, DC CMRR against the VREF source resistance, the largest source resistance for 70 dB at every corner and the VREF tolerance of the stored trim.
     - vref, doc/integration.rst
   * - SR11
     - At ff_lv the output error grows from 0.4 mV at VSP = VDD to 155 mV at VDD + 0.2 V.
     - minor
     - The datasheet gives the curve and the absolute range of the sense pins.
     - above, doc/integration.rst
   * - SR12
     - The datasheet gave settling times and the common-mode step without their 10 mV band and 1 µs edges, and section 5.3 a trimmed gain below its row's worst.
     - minor
     - Band, edges and the row's figure stated.
     - bench/characteristics.py, datasheet

The start-up repair of SR1 changes the loop's start-up, so it was reviewed
by reading before it was built, against the specification and the proposal
alone, with small decks of the reviewer's own built around the detector.
Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The detector was blind for 9 µs to 12 µs after a start or a starvation. lok falls through a 10 nA sink, and the proposed pull-down XMSX (w = 10 µm) put most of 35 fF on it, so lsu was released on ng alone in that window.
     - major
     - XMSX is 1 µm wide, which brings the reviewer's window to 0.2 µs (tt) and 2.5 µs (ss, −40 °C, 3.6 V).
     - startup at every corner and crossing, cmstep
   * - S2
     - The lsu pull-up and the detector's bias draw 0.47 µA to 1.1 µA for as long as the part runs, against the 10 nA that startup_released allows.
     - major
     - Not changed. startup_released judges the devices that inject current (XMS3 in the bias, XMSL and XMSN in the loop), which carry picoamperes once released. The monitors' bias currents are part of the supply current and are held by idle_current (500 µA). Lowering them would slow the detector further.
     - startup (startup_released), idle
   * - S3
     - The proposed XMDU (w = 1 µm, l = 8 µm) gave 104 nA to 131 nA, not 60 nA, so lok tripped at 0.49 µA to 0.75 µA of excess current into ts. A 30-sample mismatch run put the healthy excess at 1.64 µA at worst.
     - minor
     - XMDU is 16 µm long, about 60 nA.
     - startup at every corner
   * - S4
     - The reviewer's own decks aborted on the kit's model check for the native device at the library's ff corner.
     - minor
     - The project's ff corners run through the sign-off's corner header, where the native devices simulate. Every start-up figure names its corner.
     - startup at ff, ff_lv and the ff crossings

The reviewer also found sound the healthy state at tt, ss, sf and fs from
−40 °C to 85 °C and 3.0 V to 3.6 V (sd 25 mV to 37 mV above ts, lok at VDD),
XMSN off once released, the power-down paths, EN toggling, and a 0.6 V
supply step, which does not trigger the detector.

8. Review of the gain-ratio trim
--------------------------------

The gain trim of doc/gain_trim.rst was reviewed by reading before it was
built, by a reader who had only the specification and the proposal, with
the kit's device models. The proposal then had 1.0 µm as the shortest piece,
its PMOS wells on VDD and no figure for the tester's readings. The cases and
what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A search that ends on either neighbour of the target leaves up to one step (0.044 % at the high-resistance corner) at 27 °C, and the switches' drift over temperature, the ratio's head content, the supply and the amplifier's finite loop gain add about 0.013 %, so 0.057 % is possible.
     - serious
     - The search compares the code found with its upper neighbour and keeps the closer, which leaves half a step (0.02 %), and four check reads are averaged. The amplifier's loop gain and its drift are inside the transistor bench, which trims each sample and reads it at the four extremes.
     - gaintrim (gain_trimmed, 10 samples), tests/test_gain_trim.py
   * - G2
     - The switches and pieces put 1 pF to 2.4 pF on FB behind up to 12 kΩ at code 63, 15 ns to 37 ns of delay in the feedback path, 2.7° to 6.7° of phase at 0.5 MHz, and the eight fine switches add 1 pF to 2.2 pF to VOUT.
     - serious
     - The PMOS wells are tied to VOUT and VREF, which moves their junctions off the path. The loop bench runs at GTRIM 0, 32 and 63 at its five common modes, and bandwidth, phase margin and their spread are judged at all three. The peaking was seen: at tt the bandwidth at code 32 is 736 kHz against 680 kHz with the paths shorted, and the phase margin 72.7° against 75.2° (``signoff sim signoff/recalsense.toml loop --corner tt`` at 5f51263, and the same on a copy of the loop deck with the block replaced by four shorts, not kept). The model carries the paths, fitted from the block (doc/failures.rst, item 26).
     - loop (bandwidth, phase_margin, bw_cm_variation) at every corner, core.toml, model (model_bandwidth, also at codes 0 and 63)
   * - G3
     - The tester's source resistance shifts the measured gain by 0.005 % per ohm in each leg, the 80 mV difference must be known to 4 µV, and one wide-band reading has 0.67 mV rms of noise at VOUT, 0.06 % on a two-point gain.
     - serious
     - The procedure in the datasheet requires the difference to be forced and read at the sense pins (Kelvin, or at most 1 Ω matched in each leg) and each reading averaged to 0.005 %. The transistor bench has 1 Ω legs. The model's yield run puts seeded tester noise on every reading.
     - datasheet section on the gain trim, model (gain_trim_yield_pct)
   * - G4
     - The native switch is off above about 2.4 V at VDD = 3.0 V, so the PMOS alone carries the path there, and with its well on VDD the on-resistance peaks near 1.6 V at 2.3 times its value at 0.5 V.
     - minor
     - PMOS wells on their own pin, which removes the body effect. The switches' share and the linearity are measured on the whole front end.
     - gaincode (gain_switch_share, gain_linearity) at every corner
   * - G5
     - The kit's corner term of a 5.73 µm piece is not linear in length, so with 1.0 µm base pieces the carries move by +0.12 LSB at the high-resistance corner and −0.15 LSB at the low one, and with 3σ mismatch the DNL reached −0.49 LSB and a step 0.054 %.
     - minor
     - Every piece is 15 µm longer than the code needs, so the pieces of a carry move together, and the fixed series resistor grows to match.
     - gainstep (gain_trim_step at every corner, gain_trim_dnl with 10 samples)
   * - G6
     - The span is ±1.25 %, and a 3σ ratio error of the network (0.32 %) leaves about 0.93 % on one side.
     - minor
     - Not changed. The span row holds at every corner (1.23 % at worst). The ratio's spread computed from the kit's unit mismatch is 0.064 % one sigma, not 0.11 %, so a 3σ part keeps about 1.04 %, which the datasheet gives. A seventh bit would halve the step and put the DNL at the mismatch of the pieces.
     - gaincode (gain_trim_span), datasheet
   * - G7
     - Below about 0.35 V at VOUT, at 85 °C, the unselected native switches leak, and near 0 V they conduct, which shortens the VOUT-side path by up to 2.5 % of the gain.
     - note
     - The gain is read only with VOUT at 0.7 V or more (10 mV and 90 mV across the shunt). Outside the output range the paths recover without a latch.
     - gaintrim, startup
   * - G8
     - With VDD unpowered and VREF at 0.5 V, the VREF-side PMOS junctions would forward-bias into VDD.
     - note
     - The wells are on VREF.
     - by construction
   * - G9
     - A GTRIM change or EN rising can leave no switch selected for 1 ns to 3 ns.
     - note
     - The datasheet asks 10 µs of settling after a code change. EN rising is covered by the wake-up rows.
     - startup (en_wakeup, en_pulse)
   * - G10
     - 0.5 Ω of metal between the VOUT pad and the feedback tap carries the load current, 0.006 % of gain at 250 µA.
     - note
     - The feedback is to be taken by a Kelvin connection at the pad when the macro is drawn.
     - not yet covered, the macro is not drawn
   * - G11
     - A pin at VIH draws about 0.2 µA through its input inverter while enabled, 1.3 µA for six.
     - note
     - Within the 500 µA of pin_levels_idd, and cut by the header and footer in power-down.
     - pins (pin_levels_idd), startup (power_down)

The reviewer found sound the placement of every switch away from
common-mode nodes, the common-mode rejection at both end codes, the series
resistor's noise (37.7 to 37.9 nV/√Hz), the supply dependence of the
switches, the noise at the end codes, power-down and the pin currents.

9. Review of the redrawn core
-----------------------------

The core was redrawn from the cases that a layout review measured on the
extraction of the signed-off core. Those cases, L1 to L5, are listed first
with the run that covers each. The redrawn layout was then given, as a
written proposal, to a reader who had only the specification and tried to
break it by reading. Its cases, LR1 to LR12, follow with what was done
with each. Figures marked as estimates are the reader's or this section's
hand calculations, not runs.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 32 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - INP couples 7.08 fF to gbr against INN's 0.30 fF and INN 17.5 fF to rga against INP's 0.39 fF; FOLDP 51.1 fF to VDD against FOLDN's 29.3 fF. Equalising INP to gbr alone brought cm_step at ff_cold_hv from 27.7 mV to 24.7 mV.
     - major
     - INP/INN and FOLDP/FOLDN run as mirrored pairs between VSS shields, innermost in every channel, with their spines on the left between shield columns. The tail loop fills the lower half of the core, its R beside its natives. Every coupling of the pairs to a net that is its own mirror agrees within 0.5 fF or 10 % (worst 0.66 of the bound). cm_step at ff_cold_hv reads 22.9 mV.
     - input_asymmetry in signoff/core.toml, make crossings (cm_step)
   * - L2
     - MF1 and MF2 had centroids 88 µm apart, MC1 and MC2 183 µm, MN11 and MN12 18 µm, MLA and MLD 77 µm, and the tail's reference had other fingers than the tail (4 × 21.875 µm against 14 × 25 µm).
     - major
     - Every matched group is drawn in one finger geometry and common centroid (doc/layout.rst section 3): MF as A B B A about the cascodes and B A A B, the cascodes, the NMOS mirror, the tail with MR in the middle of both pair rows, MNT with MNS, the loop's sinks. MLA's 17 units leave its centroid 4.4 µm from MLD's.
     - make placement (every split 0.000 µm)
   * - L3
     - The core took 0.267 mm² for 0.047 mm² of devices, and INP and INN carried 820 µm of metal4 each.
     - major
     - Tracks at 0.8 µm pitch on metal4 and metal2, supply tracks over the tap rails, spines sharing columns (doc/failures.rst item 28). The core is 257.15 µm by 464.32 µm, 0.1194 mm².
     - goal on recalsense_core.area_um2 in signoff/core.toml (at most 120000 µm²)
   * - L4
     - Swapping XM2B and XM1B in the script kept DRC, LVS and every row passing while the pair's centroids split by 1.86 µm.
     - major
     - make placement reads the GDS and holds every group's centroids within 0.2 µm and its runs to end in dummies, and checks each name against the extracted wiring (LR3). The planted swap must fail it.
     - make placement, tests/faults/layout_centroid_swap.patch (1.862 µm)
   * - L5
     - Magic counts each MIM unit's plate capacitance twice, 41.8 fF on a 21.635 µm unit.
     - minor
     - Sized on lone units and on the core and stated in doc/layout.rst section 5: 489 fF in the core, which lowers the extracted bandwidth by about 6 % and the common-mode step by 0.7 mV. Every row holds with it in place, so none stands pending.
     - make mim-unit, make mim-effect
   * - LR1
     - A native dummy at VGS = 0 conducts, about 1 µA each (estimate), and where it shares diffusion with the tail or a folding node it moves the pair's current or offset.
     - note
     - Not so here. Each dummy is a generator cell of its own, 2 µm from its neighbours, and shares no diffusion. Its every terminal is on VSS (VDD for the PMOS dummies), so it carries no current. The extraction holds 24 such transistors, all four terminals on one net.
     - lvs (dummies dropped), signoff extract
   * - LR2
     - With one tap rail a row, the far end of a 25 µm finger lies about 26.5 µm from a tap, beyond the 15 µm latch-up rule.
     - note
     - Every transistor row has a tap rail under and over it and is tied in every gap between devices, so a 25 µm finger is at most 13.5 µm from a tap. Magic's LU.2 rule failed the 40 µm MNT fingers of a first cut (doc/failures.rst item 28) and passes now.
     - drc (Magic's full rules)
   * - LR3
     - The placement check reads instance names, so a finger named XM1B but wired as an INN device passes LVS (netgen merges the parallel fingers) and the check, while the real centroids split by about 1 µm (estimate).
     - serious
     - make placement extracts the GDS with Magic, each generated cell kept as an instance, and requires every transistor of a side to reach one set of nets, the two sides different sets, and the network's two sides no net in common but the substrate. A second planted case trades the nets of XM1B and XM2B in place; LVS matches and the centroids agree, and the check fails it with 2 wiring errors.
     - make placement, tests/faults/layout_name_swap.patch
   * - LR4
     - Equal centroids pass a pattern where one side always takes the outer places, which a bowl-shaped gradient or a parabolic supply drop unbalances; the reader estimated 50 µV at the input from the folding sources' supply drop.
     - major
     - The folding sources were redrawn as A B B A | cascodes | B A A B, which gives both sides one spread (64.55 µm). make placement prints each side's spread for every group. The others stay: the cascodes (7.84 against 2.61 µm) reach the input through their own gain, the NMOS mirror (13.45 against 6.87 µm) sits where no current flows along its supply track but its own, and the network's second moments differ by 7 % (735 and 683 pitch² for R2a and R2b), so a sheet-resistance bowl of 0.1 % at the array's ends moves R2a against R2b by about 0.004 % (estimate), against the 0.66 % that takes CMRR to 70 dB.
     - make placement (spreads), trim, cmrr
   * - LR5
     - The asymmetry row gates couplings to static nets and only prints those to the network's ends and inner nodes, which carry the common mode, and to FB, which carries the output.
     - major
     - The static nets stay gated, since supply and bias noise and the loop's nodes on a common-mode step reach the inputs through them. The mirrored neighbours are printed in the stretch row mirrored_asymmetry, 1.78 of the bound at worst (INP and INN to the network's inner nodes, 4.38 and 3.49 fF; INP to VSP 0.24 fF against INN to VSN 0.92 fF). At the common-mode step's 2.7 V/µs, 0.9 fF into the 19 kΩ input node is about 46 µV at the input (estimate). The loop and cmstep benches simulate these couplings on the extraction.
     - mirrored_asymmetry (stretch), loop, cmstep at every corner and crossing
   * - LR6
     - The trim DAC has no place in the floorplan, so its switches and bit lines on FOLDP and FOLDN are in neither check nor the extraction.
     - major
     - Open. The trim DAC is a schematic leaf with junction areas and the wire-load estimate of ip/wireload.spice until the macro is drawn.
     - dac, loop (schematic DAC)
   * - LR7
     - VOUT runs on 0.4 µm tracks; if FB were joined at the output device, the track would cost gain, and a short's current may exceed the metal's current rating.
     - major
     - FB is a port of its own, the far end of R2a, for a Kelvin joint at the pad (case G10). The track's width for the short's current (2.73 mA at worst, output_short_source) is open with the macro's output strap.
     - short (output_short_source), not yet covered for the metal
   * - LR8
     - The MIM plates use the same metals as the spines and tracks, and the plates' nodes are not stated.
     - note
     - Every spine lies outside the rows and every track in a channel, and DRC and LVS pass. The bottom plates are on VOUT, VSS and VDD, the top plates on ga, gb, vc and pg, as in the schematic. Start-up under 1 µs and 1 ms ramps is simulated on the extraction.
     - drc, lvs, startup at every corner and crossing
   * - LR9
     - Gates reached only from outside the core (ENT, ENB, NB, PB, PC, NC) hang on long metal4 and metal3 before their drivers join, an antenna ratio of about 2000 against 400 (estimate).
     - major
     - Open. signoff runs no antenna rules; the macro is to tie these pins low in the metal stack or add the kit's diodes.
     - not yet covered
   * - LR10
     - The output devices have no guard rings, 6 µm from NMOS and two rows from the native pair; an excursion of VOUT beyond a rail injects carriers near the folding nodes.
     - major
     - Magic's latch-up rules pass with taps under, over and between every device. Guard rings at the output pin belong to the macro's pad.
     - drc (LU rules), not yet covered at the pin
   * - LR11
     - MLT, MLN and MLC sit alone in row 0, away from MLD, and MR faces the edge of the native region.
     - minor
     - They stay, for the area. They set the loop's sinks and clamp, not gm1, which the loop holds through MLA and MLD. The kit's models carry no well-proximity terms, so no run can show the shift.
     - loop (bw_cm_variation), ota_ac (gm1 spread)
   * - LR12
     - Chip-level fill lands unevenly in the core's free space and changes couplings after sign-off.
     - minor
     - Open, with the macro, which is to block fill over the pair rows, the network and the left-hand spines.
     - not yet covered
