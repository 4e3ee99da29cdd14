Core layout
===========

1. Floorplan
------------

The core (recalsense_core: the amplifier and its difference network) is
drawn by layout/recalsense_core.tcl, a Magic script that places the kit's
generated devices in rows and wires them with explicit paths. ``make
layout`` runs it through layout/build.tcl and writes
build/layout/recalsense_core.gds and .mag, which are not committed. The
cell is 444.18 µm by 640.74 µm (0.285 mm², Magic's bounding box of the
run of ``make layout``). It holds 304 transistors (six of them dummies), 80
res_high_po units (two of them dummies) and 13 MIM units. The output
current limit and the tail loop's starved-state detector added 29
transistors to the rows that already held their neighbours. The
comparison of section 4 was extracted before they were added.

.. image:: figures/recalsense_core.png
   :width: 60 %

The rows, from the bottom, are listed below with their extent in the cell
as ``make layout`` prints it. A row aligned on the axis has its matched
devices centred on the core's vertical axis at x = 167.1 µm. A row aligned
right ends beside the spines, which keeps the tail loop's wiring short.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
     - Aligned
     - x (µm)
     - y (µm)
   * - 0
     - resistor array: R1a, R1b, R2a, R2b, the loop's R, two dummies
     - axis
     - 91.2 to 243.3
     - 16.3 to 107.8
   * - 1
     - native pair, first row, with MXA and MXB
     - axis
     - 127.2 to 206.9
     - 134.7 to 160.2
   * - 2
     - native pair, second row, with MA and MB1
     - axis
     - 127.2 to 206.9
     - 184.7 to 210.3
   * - 3
     - MK1, MW, the detector replica MDR, the loop's sinks MNR, MNB, MNC, start-up MSS, MSX, MSL, MSN, lok's sink MDN
     - right
     - 184.2 to 379.8
     - 251.8 to 277.4
   * - 4
     - the loop's PMOS mirror MLA, MLD, MLN, MLT, MLC, MRI, start-up, the detector's MDU and MDP
     - right
     - 79.5 to 379.7
     - 311.5 to 328.3
   * - 5
     - tail MTA, MR, MTB
     - axis
     - 96.0 to 238.2
     - 354.0 to 379.5
   * - 6
     - loop sink MNT in two halves either side of MNS
     - axis
     - 0.0 to 337.2
     - 398.0 to 422.6
   * - 7
     - NMOS cascode mirror MN9 to MN12, class-AB stack, MN with its current-limit copy and clamp, switches
     - axis
     - 124.4 to 239.2
     - 454.3 to 479.9
   * - 8
     - folding sources MF1, MF2 and cascodes MC1, MC2
     - axis
     - 73.1 to 261.0
     - 509.2 to 532.0
   * - 9
     - output device MP with its current-limit copy and clamp, class-AB stack, switches
     - right
     - 306.2 to 379.8
     - 561.3 to 587.1
   * - 10
     - MIM: Miller units, MW's gate capacitor, the loop's pg capacitor
     - axis
     - 66.0 to 379.8
     - 620.2 to 642.2

2. Wiring
---------

Every device is generated without a guard ring, with its gate contacts on
top. Each source and drain contact drops on metal3 to a 0.4 µm metal4 track
in the channel under its row, and each gate rises from a metal1 bar over
its contacts to a track in the channel over the row. A net that reaches
more than one channel is joined by a metal3 spine in a column on the right,
29 columns at 1.2 µm pitch. The tail loop's nodes take the columns nearest
the rows, and gbr, the foot of the loop's R, has an empty column and an
empty track level on either side (doc/failures.rst, item 20). Tracks are packed left edge first, on a 1.2 µm
pitch, after the supply tracks. Rows of n-type devices have a substrate tap
strip under and over them, rows of p-type devices an n-well tap strip in a
common n-well, and every tap strip is tied to its supply track in each gap
between devices. The resistor array keeps its generator's guard ring, tied
to VSS every eight units.

VDD and VSS run as 3 µm metal4 tracks in every channel and 6 µm metal3
spines. The supply current is 0.44 mA at most (pin_levels_idd, ff), and a
spine of 600 µm at 0.047 Ω per square (metal3) drops 2.2 mV from end to
end with all of it. The pins sit at the spines' top ends, the output stage
and the folding sources draw their current three rows below, and the
saturation margins of section 4 come from the extracted core, in which
this drop is not simulated (capacitance only). The mirrors of the tail and the
loop (MTA, MR and MTB, MNT and MNS, MN9 to MN12) each share a row and its
supply track, so the drop between their devices is a small part of this.

Every port is labelled on its metal in the top cell: on the spine's top
end where there is one, otherwise on its track. FB is its own net, the far
end of R2a, which the top level joins to VOUT.

3. Matching
-----------

The native pair is a common centroid over two rows, each letter a
schematic finger of w = 100 µm drawn as four 25 µm fingers. A stands for
an INP device (M1, drain FOLDP) and B for an INN device (M2, drain FOLDN).
The table shows both rows in the orientation in which they are drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - Order, left to right
   * - 1
     - D, MXA, A B B A A B B A, MXB, D
   * - 2
     - D, MA, B A A B B A A B, MB1, D

Each side has its centroid at the centre of the eight columns and between
the two rows. The tail-reference natives MXA and MXB and the constant-gm
replicas MA and MB1 are natives of the same finger, in the same rows and
orientation. The dummies D are single 25 µm native fingers with every
terminal on VSS. They give the outer pair fingers the same neighbours as
the inner ones, in poly, diffusion and the native implant, and LVS drops
them. Row 3 has two more around MK1 and MW.

The 80 res_high_po units are one generator call, w = 1.41 µm, l =
85.63 µm, at 1.89 µm pitch. The order along the array is below; a and b
are the two resistors of a pair, L the tail loop's R, D a dummy.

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
   * - 74 to 79
     - L, six units
     - the loop's R (rx to gbr)
   * - 80
     - D
     - dummy, both ends on VSS

Each pattern is mirrored about the network's centre, so R1a and R1b have
the same centroid, and so have R2a and R2b. R1a and R1b are four strings of
four units and R2a and R2b strings of 20, turned at the unit ends so that
every pin of the network lands on the bottom side. The dummies keep the
outer units' poly etch equal to the inner ones'.

The matched pairs of the folded cascode are mirrored about the axis: MC1,
MF1 | MF2, MC2 in row 8 and MN11, MN9 | MN10, MN12 in row 7, each pair in
the same orientation. The tail halves MTA and MTB flank their reference MR,
and the halves of MNT flank MNS. The class-AB stacks sit in the rows of
the devices whose density they copy, in the same orientation: MD1 and MD2
beside MP and MFP in row 9, and MD3 and MD4 in row 7 on the other side of
the cascode mirror from MN and MFN. The Miller capacitors are four units
each, interleaved as XCC1A, XCC2A, XCC1B, XCC2B, XCC2C, XCC1C, XCC2D,
XCC1D, with the top plate on the gate side (ga, gb), as in the schematic;
the top plates of MW's capacitor and the loop's capacitor are on vc and pg.

4. Extracted figures
--------------------

Every row of signoff/recalsense.toml that involves the core is simulated
on its extraction by Magic, capacitance only: 622 wiring capacitors, 0.3 pF
to 0.6 pF on the input, folding and output nodes. The table compares the
run ``signoff run signoff/recalsense.toml`` (extracted core, bias cell and
trim DAC from the schematic) with ``signoff sim signoff/recalsense.toml
loop ota_ac noise cmrr_span cmstep margins cmrr startup --schematic`` at the
same corners (schematic, without wire loads in the core, whose estimate
left the schematic when the core was drawn). CMRR of the trimmed part is
the worst of ten mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff_lv
     - ss_cold_lv_rclow
   * - bandwidth (kHz), schematic
     - 646
     - 499
     - 858
     - 851
     - 877
   * - bandwidth (kHz), extracted
     - 681
     - 521
     - 915
     - 906
     - 927
   * - phase margin (deg), schematic
     - 79.1
     - 80.1
     - 78.0
     - 77.9
     - 78.6
   * - phase margin (deg), extracted
     - 75.2
     - 76.7
     - 73.7
     - 73.7
     - 74.4
   * - UGF spread over CM (%), schematic
     - 4.11
     - 4.86
     - 2.99
     - 3.18
     - 5.41
   * - UGF spread over CM (%), extracted
     - 4.66
     - 5.46
     - 3.32
     - 3.52
     - 5.42
   * - bandwidth spread over CM (%), schematic
     - 3.74
     - 4.56
     - 2.78
     - 3.31
     - 5.04
   * - bandwidth spread over CM (%), extracted
     - 4.31
     - 5.24
     - 2.73
     - 3.24
     - 5.62
   * - noise at 100 kHz (nV/√Hz), schematic
     - 29.6
     - 27.5
     - 30.4
     - 30.4
     - 23.7
   * - noise at 100 kHz (nV/√Hz), extracted
     - 29.6
     - 27.4
     - 30.4
     - 30.4
     - 23.7
   * - CMRR at ±10 mV of trim (dB), schematic
     - 81.7
     - 77.8
     - 83.3
     - 80.5
     - 77.6
   * - CMRR at ±10 mV of trim (dB), extracted
     - 81.6
     - 77.7
     - 83.5
     - 80.5
     - 77.7
   * - CMRR trimmed, 10 samples (dB), schematic
     - 81.6
     -
     -
     -
     -
   * - CMRR trimmed, 10 samples (dB), extracted
     - 87.2
     -
     -
     -
     -
   * - common-mode step (mV), schematic
     - 12.9
     - 16.8
     - 10.6
     - 9.3
     - 17.4
   * - common-mode step (mV), extracted
     - 21.2
     - 18.1
     - 18.5
     - 16.4
     - 19.3

The wiring adds about 0.3 pF to each input node and to each folding node.
It lowers the amplifier's open-loop unity-gain frequency by 5 % (9.57 MHz
against 10.13 MHz at tt, ota_ac) and costs about 4° of phase margin, and
the lower margin lifts the closed loop's −3 dB point by 5 %. The spreads
over the common mode grow by up to 0.6 points, and the bandwidth's spread
misses its 5 % design target at ss and ss_cold_lv_rclow (signoff/pending).
Noise and the CMRR at the ends of the trim span do not move. The trimmed
CMRR differs by sample because each drawn finger of the pair is a device
with its own mismatch draw; both runs hold the 70 dB row. The common-mode
step grows most, through the capacitance of the tail loop's nodes, and
holds its 25 mV row at every corner above but not at the crossing
ff_cold_hv (doc/failures.rst, item 20).

The saturation margins are read on the extracted devices too: the margins
bench matches each extracted transistor to its schematic device by its
model and nets, turns the readings of those drawn with drain and source
swapped, and judges the six dummies as layout dummies. The smallest is
53.3 mV, the folding source MF1 at ss with VOUT at 0.55 V (54.0 mV on the
schematic).

5. Checks
---------

``signoff run signoff/core.toml`` runs the kit's KLayout DRC deck and
Magic's full rules on the GDS (no error), the netgen match against the
core's schematic (ip/recalsense_core.spice with the ota and the network),
the extraction, and one row on the core: its loop phase margin, 73.7° at
ff against 55°, with the bias cell and trim DAC of the schematic. The
planted fault layout_pair_swap wires the drain of one INP finger (XM1B) to
FOLDN in the script, and lvs fails on it. Magic reports 55 warnings while
it writes the GDS, all of the kind "parent and child disagree on CIF" for
the thick-oxide layer (hvi) where a row's tap strip meets a device; the
written GDS passes both DRC decks.
