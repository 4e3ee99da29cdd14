Constant-gm tail
================

1. Design
---------

The input pair is a substrate-tied native NMOS pair, so its slope factor n
falls as the common mode lifts its source: from about 1.19 at a source
voltage of 0.2 V to 1.13 at 2.7 V (tt). With a constant tail the pair's
gm1 = ID/(n·UT) would rise with the common mode, and with it the
amplifier's unity-gain frequency, the front end's bandwidth and the
input-referred weight of every trim step. The tail is therefore set by a
loop that sees the pair's own slope factor.

Two native replicas, MA and MB, have the pair's geometry (w = 100 µm,
l = 1 µm, one finger each) and share a source node ts that follows the
pair's tail. MA is diode-connected and carries 16·IB, MB carries IB, so
their gates differ by the gate voltage of a 16:1 current density ratio,
n·UT·ln 16 in weak inversion. A resistor R (four 1.41 µm res_high_po units,
80 kΩ) between the two gates carries IB and drops exactly that difference:

    IB·R = n·UT·ln 16,   so   IB = n·UT·ln 16 / R

The tail is 32·IB, so the pair carries ID ≈ 16·IB a side and

    gm1 = ID / (n·UT) ≈ 16·ln 16 / R

which holds no slope factor and, with the gate-resistor law, holds through
moderate inversion too. MA runs at eight times the pair's current density
and MB at half, so that the pair sits near the middle of the span. gm1
follows 1/R of a res_high_po, and the trim unit current follows VREF/RT of
the same resistor, so the input-referred trim step stays flat over
temperature.

2. Circuit
----------

The loop is drawn in ip/recalsense_ota.spice under the heading
"constant-gm tail loop". Its devices are listed below.

======  ==========================  =================================================
Device  Size                        Function
======  ==========================  =================================================
MA      native 100/1                gate on rga, drain on rx, 16·IB
MB      native 100/1                sense device, gate on gbr, IB
MK      native 100/1                cascode on MB's drain, gate on rx
R       4 × res_high_po_1p41        rga to gbr, carries IB
R0      2 × res_high_po_1p41        rx to rga, carries IB, lifts MA's drain and MK's gate
MLD     PMOS 16/8                   loop reference diode on pg, takes MB's current
MLA     PMOS 272/8                  17·IB into rx
MNB     NMOS 40/20                  sinks IB from gbr, which makes the loop negative
MNT     NMOS 720/10                 sinks 18·IB from ts, one IB more than the replicas
MW      native 20/1, gate on VC     joins ts to the tail and clamps ts near the top
MRI     PMOS 64/8                   4·IB into the existing tail reference (8:1 tail)
======  ==========================  =================================================

A rise of IB lifts rga by n·UT per e-fold of current and lowers gbr by the
extra drop across R, so the loop gain is 1 − ln 16 ≈ −1.8, a negative loop
at its operating point. At zero current R drops nothing and MB would carry
sixteen times MA's current, so the zero state is unstable. A start-up
node lsu pulls pg down (XMSL) and lifts MNT's gate nt (XMSN) after power-up
or enable, and power-down holds pg at VDD and ng, nt and lsu at VSS.

The loop has a second, slow state. With the sense pins near VDD the tail
sits above ts, so ts can only fall through MNT, and a loop that starts with
nt low stays starved: ts at vc, MW off, MA and MB carrying only what MNT
sinks, and nt charging with the one IB by which MLT exceeds MNS's share.
It regrows over about 100 µs, while ng is already high enough to release a
detector on ng alone (doc/failures.rst, item 23). lsu is therefore released
only when ng is up and a second detector reports that MW conducts. XMDR, a
quarter-size copy of MW on vc and ts, pulls sd towards ts against about
60 nA from the main bias, and XMDP then holds lok at VDD against a 10 nA
sink. In the starved state XMDR is off, lok falls and lsu kicks the loop
until MNT pulls ts down. The detector was reviewed by reading before it was
built (doc/design_review.rst, section 7). The start-up bench powers the
part up, wakes it from EN and steps its supply at shunt common modes of
0.3 V, 1.65 V and VDD.

3. Range
--------

At the bottom of the range (core common mode 0.30 V, ss, −40 °C) the tail
is at 0.14 V and ts follows it through MW, which is a closed switch there.
MB's drain is held about 0.15 V above ts by MK, whose gate sits on rx,
half a gate difference above rga, which keeps drain-induced barrier lowering
out of the gate difference and MB saturated. R0 lifts MA's drain by the
same amount, because a native diode whose threshold is near zero hot would
otherwise sit at the edge of saturation. Near the top, MB's stack would
run into pg, one PMOS diode below VDD. MW's gate VC is a second PMOS diode
at the same density, so once the tail rises within about 1.5 V of VDD, MW
saturates and holds ts one native gate-source voltage below pg, and the loop
current freezes. MNT sinks one IB more than the
replicas deliver, and MW takes that IB from the tail, so MW always conducts
and the clamp holds at every corner. Above the clamp the pair's slope
factor changes by only 1 % to 2 %.

4. Results
----------

The figures below come from the schematic, in the run
``signoff run signoff/recalsense.toml`` with the final circuit (Miller
capacitors of about 3.8 pF, doc/failures.rst item 16). The gm1 spread is
gm1_spread_pct of ota_ac, the spread of \|A\|·f at 600 kHz over its five
core common modes; the bandwidth and its spread come from loop, and the
common-mode step from cmstep.

================  ===============  ===============  ===================  ==============
Corner            gm1 spread (%)   bandwidth        bandwidth spread     cm_step (mV)
                                   (kHz, worst)     (%)
================  ===============  ===============  ===================  ==============
tt                2.25             653              3.80                 13.0
ss                3.44             507              4.62                 16.8
ff                2.74             863              2.80                 10.6
ff_lv             2.29             856              3.33                 9.3
ss_cold_lv_rclow  3.40             882              5.01                 17.4
================  ===============  ===============  ===================  ==============

With the constant tail the ota_ac and loop runs gave a gm1 spread of 9.9 %
at tt and a bandwidth spread of 12 % to 14 %. The target of 3 % on gm1 is
met at tt, ff and ff_lv, and missed by 0.4 points at ss and
ss_cold_lv_rclow. The bandwidth target of 5 % is met at the four locked
corners and missed by 0.01 points at ss_cold_lv_rclow. doc/failures.rst
(items 9 and 16) records the attempts and why the remainder moves with
temperature. A shunt common-mode step of 3 V in 1 µs moves VOUT by 9.3 mV
to 17.4 mV, against 9.5 mV with the constant tail. On the drawn core the step moves VOUT by 16.4 mV to 21.2 mV at these
corners and by 27.7 mV at the crossing ff_cold_hv: gbr, the foot of R, is
charged through R while ts slews, and the lag that its wiring adds is read
by the loop as a change of its current (doc/failures.rst, item 20;
doc/layout.rst gives the other figures on the extraction). Every loop device
keeps at least 50 mV above its saturation voltage (doc/margins.rst).
