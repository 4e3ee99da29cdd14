Core layout
===========

1. Floorplan
------------

The core (recalsense_core: the amplifier and its difference network) is
drawn by layout/recalsense_core.tcl, a Magic script that places the kit's
generated devices in rows and wires them with explicit paths. ``make
layout`` runs it through layout/build.tcl and writes
build/layout/recalsense_core.gds and .mag, which are not committed. The
script prints the cell's size: 257.15 µm by 464.32 µm, 0.1194 mm² (run of
``make layout`` at a9e6ada). signoff/core.toml holds it to 0.12 mm² with a
goal on the area that its LVS reports. The extraction holds 336 transistors
(24 of them dummies), 80 res_high_po units (2 of them dummies) and 13 MIM
units. The previous core was 444 µm by 641 µm (0.285 mm²).

.. image:: figures/recalsense_core.png
   :width: 50 %

The rows, from the bottom, are listed below with their extent in the cell
as ``make layout`` prints it. A row aligned on the axis has its matched
devices centred on the core's vertical axis at x = 121.2 µm. A row aligned
right ends beside the right-hand spines, which keeps the tail loop's
wiring short. The tail loop fills the lower half and the signal path the
upper half, so that the loop's nodes stay away from the inputs.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Aligned
     - x (µm)
     - y (µm)
   * - 0
     - MIM: MW's gate capacitor (four units) and the loop's pg capacitor; start-up PMOS; the loop mirror's single outputs MLT, MLN, MLC
     - right
     - 8.4 to 234.0
     - 10.4 to 30.2
   * - 1
     - loop mirror: MRI, MLA, MLD, MLA, MRI between dummies
     - right
     - 18.5 to 234.0
     - 42.6 to 59.4
   * - 2, 3
     - loop sink MNT in four halves, each row with half of its reference MNS in the middle
     - right
     - 30.5 to 234.0
     - 66.4 to 114.5
   * - 4
     - start-up NMOS, the loop's sinks MNC, MNR, MNB interleaved, the loop natives MDR, MW, MK1, MA, MB1
     - right
     - 16.7 to 234.0
     - 129.4 to 155.0
   * - 5
     - resistor network, 74 units, and the loop's R, 6 units in a guard ring
     - axis
     - 51.5 to 209.1
     - 169.2 to 260.6
   * - 6, 7
     - native pair, MXA and MXB, tail MTA and MTB, tail reference MR
     - axis
     - 35.7 to 206.6
     - 283.6 to 349.8
   * - 8
     - folding sources MF1, MF2 and cascodes MC1, MC2
     - axis
     - 8.4 to 234.0
     - 364.8 to 387.6
   * - 9
     - NMOS cascode mirror MN9 to MN12, class-AB stacks, MN and the current limit; output PMOS MP, its sense copy and clamp
     - axis
     - 14.4 to 233.5
     - 401.7 to 427.5
   * - 10
     - Miller capacitors, four units each
     - axis
     - 20.2 to 222.2
     - 443.1 to 465.1

The loop's R sits at the right end of row 5, 6 µm from the network's end
dummy. Its string starts at the bottom, so rx, rga and gbr land in the
channel over row 4, next to MA, MB1 and MNB, which keeps gbr short.

2. Wiring
---------

Every device is generated without a guard ring, with its gate contacts on
top. Each source and drain contact drops on metal3 to a 0.4 µm track in the
channel under its row, and each gate rises from a metal1 bar over its
contacts to a track in the channel over the row. Tracks lie at a 0.8 µm
pitch. Even levels are metal4 and odd levels metal2 under them, so a
channel holds two tracks in each slot. VDD and VSS run first, as 1.5 µm
metal4 tracks laid over each row's tap rails, which they tie wherever
they cross. A net that reaches more than one channel is joined by a metal3
spine.

The inputs and folding nodes (INP, INN, FOLDP, FOLDN) have their spines on
the left-hand side, each between two VSS shield columns. Every other spine
is on the right, and spines whose channels do not overlap share a column:
30 nets take 17 columns. gbr keeps the columns either side of its own
empty over its reach, and two levels either side of its tracks. VDD and
VSS have 3 µm metal3 spines outermost on the right.

The mirrored pairs INP/INN, FOLDP/FOLDN, VSP/VSN and VREF/FB take the
innermost levels of every channel that they share, right after the
supply, as shield, first net, shield, second net, shield, all on metal4
with VSS shields. Every other net's stub therefore crosses both nets of a
pair, so the pair sees its neighbours alike. The lower pair row takes INP
nearer its devices, the upper INN, which balances the two over the quad.
VSP, VSN, VREF and FB are ports without spines, labelled on their tracks
in the channel over the network.

The whole supply current is 0.46 mA at most (pin_levels_idd, ff), and a
1.5 µm track of 230 µm at 0.047 Ω per square (metal4) drops about 3.3 mV
with all of it. The extraction is capacitance only, so this drop is not
simulated. The mirrors of the tail (MTA, MR, MTB), the folding sources and
the cascode mirror are common-centroid along their rows, so a linear drop
along a supply track cancels between their two sides.

3. Matching
-----------

The native pair is a common centroid over two rows, each letter a
schematic finger of w = 100 µm drawn as four 25 µm fingers. A stands for
an INP device (M1, drain FOLDP) and B for an INN device (M2, drain FOLDN).
The table shows both rows from left to right.

.. list-table::
   :header-rows: 1

   * - Row
     - Order, left to right
   * - 6
     - MTA, D, MXA, A B B A, D, MR, D, A B B A, MXB, D, MTB
   * - 7
     - MTA, D, DX, B A A B, D, MR, D, B A A B, DX, D, MTB

D is a one-finger native dummy and DX a native dummy of MXA's size, every
terminal on VSS, which LVS drops. A native dummy ends every run of natives,
so each pair finger has natives on both sides. The tail halves (MTA, MTB,
each 8 fingers of 21.875/4 in each row) flank the rows, and the tail
reference MR (2 fingers in each row) sits in the middle, so the tail and its
reference share one finger geometry and one centroid. The tail has 32
fingers for the schematic's 700 µm, the reference 4 for its 87.5 µm.

The other matched groups are drawn in one finger geometry a group, each
side's centroid on the axis:

.. list-table::
   :header-rows: 1

   * - Group
     - Row
     - Order
   * - folding sources MF1, MF2 (22/4, four blocks of 5 fingers each) and cascodes MC1, MC2 (15/1)
     - 8
     - D, MF1 MF2 MF2 MF1, MC1 MC2 MC2 MC1, MF2 MF1 MF1 MF2, D
   * - NMOS mirror MN11, MN12 (20/4) and cascodes MN9, MN10 (10/1)
     - 9
     - D, MN9, MN11, MN12, MN10, MN10, MN12, MN11, MN9, D
   * - loop mirror MLA (17 units), MLD, MRI (4 units), all 16/8
     - 1
     - D, MRI, MLA (8), MLD, MLA (9), MRI, D
   * - loop sink MNT (36 units) and its reference MNS (2 units), 20/10
     - 2, 3
     - MNT (9), MNS, MNT (9) in each row
   * - loop sinks MNC, MNR, MNB, 20/20
     - 4
     - MNC, MNR, MNB, MNB, MNR, MNC

MLA's 17 units cannot share a centre with MLD's one, so MLA's centroid lies
half a unit (4.4 µm) from MLD's. MNT's fingers are 20 µm, where 40 µm
fingers would have left diffusion more than 15 µm from a tap (LU.2).

The 74 network units are one generator cell each, w = 1.41 µm, l =
85.63 µm, at the generator's 1.89 µm array pitch, with substrate tap rails
above and below. The order along the array is below; a and b are the two
resistors of a pair, D a dummy.

.. list-table::
   :header-rows: 1

   * - Units
     - Pattern
     - Resistors
   * - 1
     - D
     - dummy, both ends on VSS
   * - 2 to 21
     - a b, ten times
     - R2a, R2b
   * - 22 to 37
     - a b, eight times
     - R1a, R1b
   * - 38 to 53
     - b a, eight times
     - R1a, R1b
   * - 54 to 73
     - b a, ten times
     - R2a, R2b
   * - 74
     - D
     - dummy, both ends on VSS

Each pattern is mirrored about the network's centre, so R1a and R1b have
the same centroid, and so have R2a and R2b. R1a and R1b are four strings of
four units, R2a and R2b strings of 20, turned at the unit ends so that
every pin of the network lands in the channel over it. The Miller
capacitors are four units each, interleaved as XCC1A, XCC2A, XCC1B, XCC2B,
XCC2C, XCC1C, XCC2D, XCC1D, with the top plate on the gate side (ga, gb),
as in the schematic.

The folding sources' A B B A | B A A B gives both sides one spread as
well as one centroid, so a bowl-shaped gradient or a parabolic supply drop
along the row moves them alike.

LVS cannot see any of this, so ``make placement`` reads the GDS, where
Magic writes each instance's name as GDS property 61, and checks it
(bench/placement.py). For each group below, each side's centroid is the
area-weighted mean of its instances' bounding-box centres, and the two
must lie within 0.2 µm. The runs of natives around the pair, the folding
sources' run and the network must end in dummies of their own family.
The names are the script's own, so the check also extracts the GDS with
Magic, each generated cell kept as an instance, and requires every
transistor of a side to reach one set of nets, the two sides different
sets, and the network's two sides no net in common but the substrate. It
prints each side's spread, its RMS distance from its own centroid, for
the reader. The run of ``make placement`` at a9e6ada gave 0.000 µm for every
group, no run end without a dummy and no wiring error. It then draws two
copies of the script with a planted fault each and must fail both:
tests/faults/layout_centroid_swap.patch swaps XM2B and XM1B in the lower
pair row (split 1.862 µm), and tests/faults/layout_name_swap.patch trades
their nets in place, which LVS matches and the names hide (2 wiring
errors).

The spreads (µm, side A and side B) of that run are below. The pair,
the folding sources and the network's halves have equal or nearly equal
spreads. The cascodes and the NMOS mirror keep one side outside the other,
which doc/design_review.rst (case LR4) weighs.

.. list-table::
   :header-rows: 1

   * - Group
     - Spread A
     - Spread B
   * - native pair
     - 32.45
     - 32.45
   * - folding sources
     - 64.55
     - 64.55
   * - folding cascodes
     - 7.84
     - 2.61
   * - NMOS mirror
     - 13.45
     - 6.87
   * - NMOS cascodes
     - 18.53
     - 1.79
   * - tail against MR
     - 71.10
     - 20.29
   * - network R1
     - 18.25
     - 16.61
   * - network R2
     - 51.25
     - 49.40

The groups of the check are below.

.. list-table::
   :header-rows: 1

   * - Group
     - Side A
     - Side B
   * - native pair
     - XM1A to XM1H
     - XM2A to XM2H
   * - folding sources
     - XMF1A to XMF1D
     - XMF2A to XMF2D
   * - folding cascodes
     - XMC1A, XMC1B
     - XMC2A, XMC2B
   * - NMOS mirror
     - XMN11A, XMN11B
     - XMN12A, XMN12B
   * - NMOS cascodes
     - XMN9A, XMN9B
     - XMN10A, XMN10B
   * - tail
     - XMTA1, XMTA2, XMTB1, XMTB2
     - XMRA, XMRB
   * - network R1
     - XR1A_1 to XR1A_16
     - XR1B_1 to XR1B_16
   * - network R2
     - XR2A_1 to XR2A_20
     - XR2B_1 to XR2B_20

4. Input symmetry
-----------------

bench/asymmetry.py reads the extracted netlist and compares, for each net
X, C(INP, X) with C(INN, X′) and C(FOLDP, X) with C(FOLDN, X′), where X′ is
X's mirror (INP and INN, FOLDP and FOLDN, VSP and VSN, VREF and FB, ga and
xm) and every other net is its own. A pair is within bounds when the two
differ by at most 0.5 fF or 10 % of the larger. The row input_asymmetry of
signoff/core.toml holds the worst ratio to that bound at 1, over the
totals, the pairs that the layout review measured and every neighbour
that is its own mirror: a supply, a loop node, a bias or logic net, whose
one swing reaches both sides. Couplings to mirrored neighbours outside the
pairs (the network's ends and inner nodes, the cascodes' drains) compare
each side's own nodes and are reported in the stretch row
mirrored_asymmetry. The network's nodes do carry the common mode, and the
loop and cmstep benches simulate their couplings on the extraction
(doc/design_review.rst, case LR5). The table compares the
extraction of the previous core (fd1cbe3) with the redrawn one (a9e6ada),
from ``python3 bench/asymmetry.py build/extracted/recalsense_core.spice``
after ``signoff extract signoff/core.toml recalsense_core``.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - Previous core
     - Redrawn core
   * - INP to gbr, INN to gbr
     - 7.08, 0.30
     - 0, 0
   * - INN to rga, INP to rga
     - 17.5, 0.39
     - 0, 0
   * - INP to VSS, INN to VSS
     - 77.0, 71.3
     - 132.2, 136.7
   * - FOLDP to VDD, FOLDN to VDD
     - 51.1, 29.3
     - 35.6, 35.7
   * - FOLDP to INN, FOLDN to INP
     - 6.69, 0.16
     - 0.105, 0.103
   * - INP total, INN total
     - 275.5, 280.5
     - 242.2, 246.5
   * - FOLDP total, FOLDN total
     - 370.7, 350.1
     - 310.9, 320.4
   * - input_asymmetry, worst ratio to the bound
     - 9.85 (FOLDP to ENT)
     - 0.66 (FOLDP to VSS)
   * - mirrored_asymmetry, worst ratio to the bound
     -
     - 1.78 (INP and INN to the network's inner nodes, 4.38 and 3.49)

The shields raise the inputs' capacitance to VSS, but the loop's nodes no
longer reach them and the total falls by 33 fF on INP and 34 fF on INN. The three
reported pairs outside the bound come from the interleaved network, where
an INN head neighbours a VSP head (0.92 fF against INP to VSN's 0.24 fF)
and the strings' inner nodes cross each input's stubs a different number
of times, and from the cascodes, where FOLDP to ga is 4.53 fF and FOLDN to
xm 5.15 fF.

5. MIM capacitance counted twice
--------------------------------

Magic's extraction counts part of every MIM capacitor twice. Its metal4
over metal3 overlap rule is applied through the top plate, so it adds a
capacitor between the two plates beside the device, whose model already
holds the whole plate capacitance. ``make mim-unit`` draws one generator
unit of each size in a cell of its own (layout/mim_unit.tcl), extracts it
with the commands of ``signoff extract`` and compares it with the kit's
model.

.. list-table::
   :header-rows: 1

   * - Unit (µm)
     - Model (fF)
     - Extra between the plates (fF)
     - Share
   * - 21.635
     - 949.2
     - 41.76
     - 4.40 %
   * - 19.35
     - 760.5
     - 33.61
     - 4.42 %
   * - 15
     - 459.0
     - 20.56
     - 4.48 %

In the core the double count comes to 489.1 fF: 167.1 fF between ga and
VOUT and the same between gb and VOUT, 134.5 fF between vc and VSS and
20.6 fF between pg and VDD. ``make mim-effect`` writes a copy of the
extracted netlist with these amounts taken off (layout/mim_effect.py) and
runs the loop bench at tt and the cmstep bench at ff_cold_hv on both.

The table gives the figures of ``make mim-effect`` at a9e6ada (extracted
layout, with the bias cell, the trim DAC and the gain trim of the
schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - As extracted
     - Without the double count
   * - bandwidth (kHz)
     - tt
     - 717
     - 762
   * - phase margin (deg)
     - tt
     - 71.9
     - 71.1
   * - cm_step (mV)
     - ff_cold_hv
     - 22.9
     - 23.6

The double count loads each Miller node with 4.4 % more capacitance than
the part has, so the extraction reads the bandwidth about 6 % low and the
phase margin 0.8° high. The common-mode step reads 0.7 mV low; without the
double count it is 23.6 mV, still within its 25 mV row.

Every row of signoff/recalsense.toml and signoff/core.toml is judged on the
extraction as it is, with the double count in place, and every row holds
with it. No row fails through it.

6. Extracted figures
--------------------

Every row of signoff/recalsense.toml that involves the core is simulated
on its extraction by Magic, capacitance only, with the bias cell, the trim
DAC and the gain trim from their schematics. The table gives each row at
tt and at its worst over the five CI corners and the four crossings, for
the previous core (``.ci/run`` at 754df5145580 and ``make crossings`` at
a02ad3ad763c) and the redrawn one (the sign-off of ``.ci/run`` at 6af3470
and ``make crossings`` at a9e6ada), with the corner of the worst.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Previous core, tt
     - Previous core, worst
     - Redrawn core, tt
     - Redrawn core, worst
   * - bandwidth (kHz)
     - ≥ 400
     - 721
     - 534.2 (ff_hot_lv_rchigh)
     - 717.3
     - 532.6 (ff_hot_lv_rchigh)
   * - phase_margin (deg)
     - ≥ 55
     - 71.33
     - 69.53 (ff_lv)
     - 71.85
     - 70.08 (ff_lv)
   * - bw_cm_variation (%)
     - ≤ 15
     - 4.562
     - 6.048 (ss_cold_lv_rclow)
     - 4.507
     - 5.949 (ss_cold_lv_rclow)
   * - ugf_cm_variation (%)
     - ≤ 15
     - 4.656
     - 5.64 (ss_cold_lv_rclow)
     - 4.068
     - 5.122 (ss_cold_lv_rclow)
   * - noise_100k (nV/√Hz)
     - ≤ 40
     - 32.81
     - 37.89 (ff_hot_lv_rchigh)
     - 32.79
     - 37.86 (ff_hot_lv_rchigh)
   * - cmrr_trim_span (dB)
     - ≥ 70
     - 81.61
     - 77.64 (ss_cold_lv_rclow)
     - 81.61
     - 77.64 (ss_cold_lv_rclow)
   * - cm_step (mV)
     - ≤ 25
     - 22.68
     - 29.37 (ff_cold_hv)
     - 16.15
     - 22.93 (ff_cold_hv)
   * - sat_margin (mV)
     - ≥ 50
     - 70.27
     - 53.24 (ss)
     - 70.28
     - 53.87 (ss_cold_lv_rclow)
   * - transfer_gain (%)
     - ≤ 1
     - 0.02267
     - 0.03194 (ss_cold_lv_rclow)
     - 0.0221
     - 0.03183 (ss_cold_lv_rclow)
   * - startup_fast (µs)
     - ≤ 50
     - 3.918
     - 4.858 (ff_hot_lv_rchigh)
     - 3.838
     - 4.782 (ff_hot_lv_rchigh)

The redrawn core changes the rows little except where its wiring was the
cause: the common-mode step falls from 22.7 mV to 16.2 mV at
tt and from 29.4 mV to 22.9 mV at its worst crossing, and the amplifier's
unity-gain spread over the common mode from 5.6 % to 5.1 %. The bandwidth
falls by 0.5 % and the phase margin rises by 0.5°. The trimmed rows that
draw mismatch samples (cmrr_dc, offset_trimmed, gain_trimmed) change by
sample, because the redrawn groups have other finger counts and each
finger is a device with its own draw; each holds its row.

7. Checks
---------

``signoff run signoff/core.toml`` runs the kit's KLayout DRC deck and
Magic's full rules on the GDS (no error), the netgen match against the
core's schematic (ip/recalsense_core.spice with the ota and the network),
the extraction, the core's loop phase margin at tt, ss and ff with the
bias cell, trim DAC and gain trim of the schematic, the input_asymmetry
row, the stretch row mirrored_asymmetry and the area goal. The planted fault layout_pair_swap wires the drain of one INP
finger (XM1B) to FOLDN in the script, and lvs fails on it. signoff takes no
bench that reads a GDS alone, so the placement check and its two planted
faults run in ``make placement``, which ``make check`` calls.
