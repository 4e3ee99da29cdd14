Gain-ratio trim
===============

1. Design
---------

The gain of the front end is the ratio R2/R1 of the difference network,
20 res_high_po units against four parallel strings of four. A module tester
trims it with the 6-bit word GTRIM[5:0] after the offset trim, to 20 or to
the value that absorbs the tolerance of the user's shunt.

The network's common mode follows the shunt from 0.3 V to VDD at every node
of R1 and at the pair's inputs, so a switch there would carry network current
at a voltage that moves with the common mode. Only two ends of the network
sit still: R2b's far end on VREF, and R2a's far end on VOUT, which moves with
the signal but not with the common mode. The trim therefore lengthens R2 at
those two ends, by the same code on both halves, so that R2a/R1b and R2b/R1a
stay equal at every code and the common-mode rejection does not depend on
the code.

Each end gets a trim path of two graded res_high_po pieces in series, a
coarse piece chosen from eight and a fine piece chosen from eight, each
through its own switch:

    R2b end (core pin VREF)  ->  coarse piece i  ->  switch  ->  fine piece j  ->  switch  ->  VREF pin
    R2a end (core pin FB)    ->  coarse piece i  ->  switch  ->  fine piece j  ->  switch  ->  VOUT pin

with code = 8·i + j. The pieces are 5.73 µm wide res_high_po. A fine piece is
1.0 + 2.87·j µm long and a coarse piece 1.0 + 22.96·i µm, so one code adds
2.87 µm of body, 162 Ω, which is 0.040 % of R2 (399 kΩ). The span is 63 codes,
2.52 %, or ±1.26 % about mid-scale.

Every code puts exactly two pieces, two contacted heads and two switches in
each path. The kit gives the body of every res_high_po width the same
temperature coefficients and leaves the heads without one, so the part of R2
that changes with the code is pure body, and the head content of the ratio
does not change with the code. A coarse step is eight fine steps of the same
width and sheet, so the carries at codes 7/8, 15/16 and so on hold at every
process corner and depend on mismatch alone. With 5.73 µm width the longest
piece (162 µm) has a body mismatch of about 11 Ω, 0.07 LSB.

The paths add about 5.4 kΩ to R2 at mid-scale. The core's ratio is exactly
20 units to 1, so a fixed series resistor of a twentieth of that, 273 Ω (four
5.73 µm pieces of 18.1 µm in parallel), sits between each sense pin and the
core's R1 strings. It carries only the sense current, holds no switch, and
puts code 32 at a gain of 20.

2. Switches
-----------

Every switch carries the feedback current of its half, up to about 7 µA
with VSP at VDD and VOUT at VREF. Its on-resistance adds to R2 and is
trimmed out at 27 °C and 3.3 V. What is left is its change over temperature,
supply and the output voltage. The switch is a transmission gate of a
native NMOS (nfet_05v0_nvt, l = 0.9 µm) and a 5 V PMOS, which keeps the
on-resistance flatter over VOUT from 0.5 V to 2.9 V than a 5 V NMOS would,
because the native device stays on up to VOUT near VDD. The switches on the
VREF side are the same gates, so that both halves carry the same
resistance at VOUT = VREF. The gates are sized so that the two switches of
a path hold their share of the gain below 0.03 % at the worst corner and
their change over VOUT below 0.01 % of the gain. An unselected native
switch has its gate at VSS and its source at 0.5 V or more, and leaks
picoamperes.

3. Decoder
----------

Each GTRIM pin drives only a long-channel input inverter, which hangs from
a header and a footer opened by EN, as on the TRIM pins, so that a pin at
VIL or VIH draws nothing in power-down. Disabled, the inverter's output is
pulled low and the word reads as code 63. Two 3-to-8 decoders of NAND3
gates and inverters give the select lines of the coarse and the fine
switches and their complements. The logic is static CMOS on VDD.

4. Trim procedure
-----------------

The tester trims the offset first. It then applies 10 mV and 90 mV across
the shunt at 1.65 V common mode through a real source, computes the gain
from the two readings, and searches the gain word by successive
approximation for the target: 20 by default, or the value that makes the
module's transconductance right when a known current is forced through the
shunt.
