# recalsense

recalsense is a trimmed high-side current-sense front end for the laser-bias
loop of an optical transceiver, designed at transistor level on the SKY130
kit's 5 V devices. It turns the voltage across an off-chip shunt into a
ground-referred output,

    VOUT = 20·(VSP − VSN) + VREF

with a 7-bit offset trim and a 6-bit trim of the gain ratio. A single pair of native NMOS devices, whose body
effect raises their threshold as the common mode rises, keeps the input stage
saturated from 0.3 V to VDD, so gain and bandwidth stay put without a
complementary pair. The supply is 3.0 V to 3.6 V over −40 °C to 85 °C.

## 1. Datasheet

doc/datasheet.rst is the product datasheet: block diagram, pins and their
levels, operating conditions, the electrical characteristics of every row
with its limit, typical and worst value, trim procedure, typical curves,
layout and the behavioural model. Every figure there names the run that made
it and says whether it comes from the extracted layout, the schematic or the
model.

The front end contains a difference network of matched res_high_po units
around one amplifier, a bias cell, a trim DAC and a gain trim, one SPICE
subcircuit each.

| Block    | Subcircuit          | File                         |
|----------|---------------------|------------------------------|
| bias     | recalsense_bias     | ip/recalsense_bias.spice     |
| ota      | recalsense_ota      | ip/recalsense_ota.spice      |
| diffnet  | recalsense_diffnet  | ip/recalsense_diffnet.spice  |
| trimdac  | recalsense_trimdac  | ip/recalsense_trimdac.spice  |
| gaintrim | recalsense_gaintrim | ip/recalsense_gaintrim.spice |
| core     | recalsense_core     | ip/recalsense_core.spice     |
| top      | recalsense          | ip/recalsense.spice          |

The netlists of the network and of the gain trim are typed out by
ip/recalsense_diffnet.py and ip/recalsense_gaintrim.py. The IP has no
clocked logic. TRIM[6:0], GTRIM[5:0] and EN are static CMOS inputs referred
to VDD and decoded by transistor-level inverters and NAND gates, so the logic checks of the
sign-off (self-checking bench, reset test, OpenROAD flow, logic fault) have
nothing to judge. model/recalsense.va is the Verilog-A model of the whole
front end (doc/model.rst).

## 2. Sign-off

`signoff run signoff/recalsense.toml` judges every row of the specification
and the project's own rows at the corners tt, ss, ff, ff_lv and
ss_cold_lv_rclow, with 10 fixed-seed mismatch samples at tt where a row has
them. Every bench that holds the amplifier core simulates its extraction
(capacitance only), with the bias cell, the trim DAC and the gain trim
from their schematics. The last run gave SIGNOFF PASS, with all 36 items of the
specification met, and printed the stretch rows and 16 reported figures
without a limit (PSRR, VREF, swing, sense pins above VDD, shutdown, the gain
trim's switch share); its figures are in section 4
of the datasheet. signoff's own messages say "on
the schematic" for these rows, because three of the four blocks are
schematics. `signoff run signoff/core.toml` judges the drawn core alone:
Magic's and KLayout's DRC, the netgen LVS match, the extraction, the
core's loop phase margin at tt, ss and ff, the inputs' extracted
asymmetry and the core's area (SIGNOFF PASS).

Seven planted faults, each a patch in tests/faults/, are caught by these
runs and by `make placement`. In signoff/recalsense.toml the trim DAC's MSB steered to the wrong
folding node fails dac_dnl (130 LSB), and the same patch fails
model_trim_yield through the model's fitted trim weights (54.6 % to 56.6 %
against 99 %). Each Miller capacitor drawn as one of its four MIM units
fails phase_margin on the extraction (26.5° at ff_lv), and the bias
start-up sense device's gate tied off fails startup_fast (VOUT never
settles; the figure is the 56 µs window, a lower bound). The gain trim's
coarse piece 4, which the MSB selects at codes 32 to 39, cut to the length
of piece 0 on the VREF side only, so that the MSB reaches one half of the
network, fails gain_trim_dnl (32 LSB). In signoff/core.toml one INP finger of the common-centroid pair
wired to FOLDN in the layout script fails lvs. Two fingers of the pair
swapped in the script, or trading their nets in place, pass DRC and LVS,
and `make placement`, which `make check` runs, fails them (a centroid
split of 1.86 µm, and two fingers wired unlike their names).

Two longer records run outside CI. The 300-sample record at tt
(doc/mismatch.rst, `make mismatch`) held every sampled row with no sample
outside its limit. The crossings of the ranges (doc/crossings.rst, `make
crossings`) hold every row, cm_step at ff, −40 °C, 3.6 V with 22.9 mV
against 25 mV. Everything that is not met or not built yet is listed, with its
reason, in signoff/pending, which CI prints.

### Design targets

The tail of the input pair is set by a constant-gm loop (doc/tail_loop.rst)
so that gm1, and with it the trim step and the bandwidth, stays put over
the common mode. Its targets, read in the same run, are below.

| Target                                              | Goal  | tt   | ss   | ff   | ff_lv | ss_cold_lv_rclow |
|-----------------------------------------------------|-------|------|------|------|-------|------------------|
| gm1 spread, core CM 0.3 V to VDD − 0.1 V, %          | ≤ 3   | 2.27 | 3.46 | 2.66 | 2.20  | 3.40             |
| bandwidth spread, shunt CM 0.3 V to VDD, %           | ≤ 5   | 4.51 | 5.54 | 2.95 | 3.50  | 5.95             |

gm1 is read as |A|·f at 600 kHz over the five core common modes of ota_ac
(gm1_spread_pct), the bandwidth spread as bw_spread_pct of loop, both on
the extracted core of the redrawn layout (the sign-off of `.ci/run` at
6af3470), the bandwidth spread as the worst of GTRIM codes 0, 32 and 63.
The gm1 target is missed by 0.46 and 0.40 points at ss and at
ss_cold_lv_rclow, and the bandwidth target by 0.54 and 0.95 points there.
doc/failures.rst (items 9 and 16) records the attempts and the reasons,
and signoff/pending lists both.

## 3. Layout

The core, the amplifier with its difference network, is drawn by the Magic
script layout/recalsense_core.tcl with the kit's device generators, 257 µm
by 464 µm (0.119 mm²). The tail loop fills its lower half and the signal
path its upper half. The native pair is a common centroid over two rows
with the tail and its reference, and the folding sources and cascodes, the
cascode mirror and the network's resistors are common centroid too. INP,
INN, FOLDP and FOLDN are routed as mirrored pairs between VSS shields.
`make placement` checks the centroids on the GDS, and the row
input_asymmetry of signoff/core.toml the inputs' extracted couplings
(doc/layout.rst). The picture is generated from the GDS by layout/render.py
(`make layout-picture`).

![Core layout](doc/figures/recalsense_core.png)

## 4. Use

The tools come with the machine: ngspice 45 and Magic with the SKY130 kit
under PDK_ROOT, Netgen and KLayout, which signoff runs for LVS and DRC,
OpenVAF, which compiles the model, and `signoff`, the project's sign-off
command. Python 3 with numpy, scipy and pytest runs the scripts and tests,
matplotlib draws the datasheet's curves, and the KLayout Python module
reads the GDS for the placement check and the layout picture. Only the verdict SIGNOFF PASS on the
last line of `signoff run` is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

The Python packages, from PyPI:

    python3 -m pip install numpy scipy pytest matplotlib klayout

The core's GDS, in build/layout (not committed), and the compiled model,
build/model/recalsense.osdi:

    make layout
    make model

The centroids of the drawn core's matched groups, and the same check on a
copy with two pair fingers swapped, which it must fail:

    make placement

Magic's double count of the MIM capacitors, from lone units, and its
effect on the loop and the common-mode step (doc/layout.rst):

    make mim-unit
    make mim-effect

Every bench at the typical corner, with its table:

    make table

The tests, the layout, the model and the sign-off of every configuration in
signoff/, as CI runs them (51 minutes on eight cores at 6af3470a5897,
against the 20 minutes aimed at; signoff/pending, ci_time):

    make check

The shortest bench of each block at the four crossings of the ranges, about
10 minutes on six cores at a9e6ada, outside CI:

    make crossings

The 300-sample mismatch record of the trim, CMRR and DAC rows at tt, about
105 minutes on seven cores, outside CI, then the model's offset draw
spreads from it (model/draws.toml):

    make mismatch
    make draws

The datasheet's curves from the last sign-off run and the mismatch record,
and its table of characteristics from the sign-off report:

    make plots
    python3 bench/characteristics.py

## 5. Documents

| Document                      | Content                                        |
|-------------------------------|------------------------------------------------|
| doc/datasheet.rst             | the product datasheet                          |
| doc/model.rst                 | the Verilog-A model, its fit and trim yield    |
| doc/design_review.rst         | review findings and the runs that cover them   |
| doc/failures.rst              | design failures met, with cause and fix        |
| doc/layout.rst                | floorplan, matching patterns, extracted figures |
| doc/tail_loop.rst             | the constant-gm tail loop                      |
| doc/margins.rst               | saturation margins, tightest devices           |
| doc/crossings.rst             | the crossings of the ranges                    |
| doc/mismatch.rst              | the 300-sample mismatch record                 |
| doc/pair_characterisation.rst | native input device against source voltage     |
| doc/trimdac.rst               | the trim DAC block                             |
| doc/gain_trim.rst             | the gain-ratio trim                            |
