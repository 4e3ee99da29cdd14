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
through its own transmission gate:

    R2b end (core pin VREF)  ->  coarse piece i  ->  gate  ->  fine piece j  ->  gate  ->  VREF pin
    R2a end (core pin FB)    ->  coarse piece i  ->  gate  ->  fine piece j  ->  gate  ->  VOUT pin

with code = 8·i + j. The pieces are 5.73 µm wide res_high_po. A fine piece is
16.0 + 2.87·j µm long and a coarse piece 16.0 + 22.96·i µm, so one code adds
2.87 µm of body, 162 Ω, which is 0.040 % of R2 with its path. The span is
63 codes, 2.5 %, or ±1.25 % about mid-scale.

Every code puts exactly two pieces, two contacted heads and two gates in
each path. The kit gives the body of every res_high_po width the same
temperature coefficients and leaves the heads without one, so the part of R2
that changes with the code is body alone, and the head content of the ratio
does not change with the code. A coarse step is eight fine steps of the same
width and sheet. The kit's corner term of a piece is not linear in length
below about 15 µm, so every piece carries 15 µm more than its code needs,
and the pieces on either side of a carry then move alike at the resistor
corners.

The paths add about 7 kΩ to R2 at mid-scale. The core's ratio is exactly
20 units to 1, so a fixed series resistor of a twentieth of that, 0.35 kΩ
(four 5.73 µm pieces of 23.5 µm in parallel), sits between each sense pin and
the core's R1 strings. It carries only the sense current, holds no switch,
and centres the span on a gain of 20.

2. Circuit
----------

The block is ip/recalsense_gaintrim.spice, typed out by
ip/recalsense_gaintrim.py. Its pins are listed below.

=================  =========  ==================================================
Pin                Direction  Function
=================  =========  ==================================================
GTRIM5..GTRIM0     input      the gain word from the IP's pins
ENT, ENB           input      enable from the bias cell
VSP, VSN           analog     the sense pins
VSPC, VSNC         analog     to the core's R1 strings, through the series resistor
VREF, REFC         analog     the VREF pin, and R2b's far end in the core
VOUT, FBC          analog     the VOUT pin, and R2a's far end (the core's FB)
=================  =========  ==================================================

The devices and the reason for each size are given below.

=================  ==============================  ===============================================
Device             Size                            Reason
=================  ==============================  ===============================================
fine piece j       res_high_po 5.73, 16 + 2.87·j   162 Ω of body a code, 0.040 % of the gain
coarse piece i     res_high_po 5.73, 16 + 22.96·i  eight fine steps of the same sheet
series resistor    4 × res_high_po 5.73, 23.5      a twentieth of the paths at mid-scale
gate, native NMOS  100/0.9                         on from 0 V to about 2.4 V at VOUT
gate, PMOS         240/0.5, well on its pin        on above about 1.2 V, no body effect
pin inverter       1/20 and 2/20 on a gated rail   draws under 0.3 µA at VIL or VIH, none disabled
decoder            NAND3 2/0.5, inverter 2 and 4   static, two 3-to-8 decoders
=================  ==============================  ===============================================

The switches carry the feedback current of their half, up to about 7 µA
with VSP at VDD and VOUT at VREF. Their on-resistance adds to R2 and is
trimmed out at 27 °C and 3.3 V. What remains is its change over
temperature, supply and VOUT. The native NMOS (threshold near 0 V) carries
the path from 0 V to about 2.4 V at VOUT, and the PMOS above about 1.2 V.
Each PMOS sits in a well tied to its own pin (VREF or VOUT), which removes
its body effect, puts its junction capacitance on the pin rather than on the
path, and keeps an unpowered VDD from being fed from VREF. The VREF side has
the same gates as the VOUT side, so that both halves carry the same
resistance at VOUT = VREF.

Each GTRIM pin drives only a long-channel input inverter, which hangs from
a header and a footer opened by EN, as on the TRIM pins, so that a pin at
VIL or VIH draws nothing in power-down. Disabled, the inverter's output is
pulled low and the word reads as code 63. Two 3-to-8 decoders of NAND3
gates and inverters give the select lines of the coarse and the fine gates
and their complements.

3. Figures
----------

The figures below come from ``signoff sim signoff/recalsense.toml gaincode
gainstep --corner tt`` at 3034f4e (gain trim from schematic, extracted
core). The datasheet gives every corner and crossing.

=====================================  ============
Figure                                 tt
=====================================  ============
gain at code 0 / 63 (V/V)              19.75 / 20.25
step, largest (% of the gain)          0.0400
DNL, nominal (LSB)                     0.0007
DNL, 10 mismatch samples (LSB)         0.08 to 0.14
switch share of R2 (%)                 0.016
linearity, 0 to 100 mV (% of 2 V)      0.0019
=====================================  ============

4. Limits of the design
-----------------------

The span of ±1.25 % leaves about 1.04 % on one side for a part whose
network ratio is off by 3σ (0.19 %, from the kit's mismatch of the units). Below 0.35 V at VOUT, at 85 °C, the
unselected native gates of the VOUT side leak, and near 0 V they conduct and
shorten that side's path by up to 2.5 % of the gain. This is outside the
output range and recovers without a latch, and the tester reads the gain
only with VOUT at 0.7 V and above. When the macro is drawn, the VOUT path
must be joined to the pad by its own (Kelvin) connection, because 0.5 Ω of
shared metal carrying the load current is 0.006 % of gain.

The design was reviewed by reading before it was built. Its cases and the
runs that cover them are in doc/design_review.rst, section 8.
