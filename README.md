# recalsense

recalsense is a trimmed high-side current-sense front end for the laser-bias
loop of an optical transceiver, designed at transistor level on the SKY130
kit's 5 V devices. It turns the voltage across an off-chip shunt into a
ground-referred output,

    VOUT = 20·(VSP − VSN) + VREF

with a 7-bit offset trim. A single pair of native NMOS devices, whose body
effect raises their threshold as the common mode rises, keeps the input stage
saturated from 0.3 V to VDD, so gain and bandwidth stay put without a
complementary pair. The supply is 3.0 V to 3.6 V over −40 °C to 85 °C.

## 1. Block diagram

The front end contains a difference network of matched res_high_po units
around one amplifier, a bias cell and a trim DAC.

```
 VSP ──R1a──┬──────────────┐                ┌──────────────────┐
            │INP        ┌──┴──────────┐      │ recalsense_bias  │◄── EN
 VREF ┬R2b──┘           │ ota         │◄─────┤ beta multiplier, │
      │                 │ native pair │ NB PB│ start-up,        │
 VSN ─┼R1b─┬────────────┤ folded casc.│ PC NC│ EN input stage   │
      │    │INN         │ class AB    │ ENT  └────────┬─────────┘
      │    │            │             │ ENB           │ NB ENT ENB
      │    └──R2a──FB   └──┬────┬─────┘      ┌────────┴─────────┐
      │            │  FOLDP│    │FOLDN       │ recalsense_trimdac│◄── TRIM[6:0]
      │            │       └────┼────────────┤ VREF/RT, 7 sinks │
      │            └────────────┴── VOUT     └────────▲─────────┘
      └───────────────────────────────────────────────┘
```

Every resistor of the network, and RT in the trim DAC, is the same 20 kΩ
res_high_po unit, 1.41 µm wide and 85.63 µm long, a width that the kit's
generator draws. R1a and R1b are four parallel strings of four units each,
and R2a and R2b are 20 units in series. The network's netlist is typed out by
ip/recalsense_diffnet.py. R2a's far end leaves the core on its own pin FB, which
the top level joins to VOUT. The IP has no clocked logic. TRIM[6:0] and EN are
static CMOS inputs referred to VDD and decoded by transistor-level inverters,
so the logic checks of the sign-off (self-checking bench, reset test, OpenROAD
flow, logic fault) have nothing to judge. Each of these pins drives only its
own long-channel input inverter. EN is buffered once in the bias cell, which
hands the full-swing enable (ENT) and its complement (ENB) to the ota and the
trim DAC.

| Block   | Subcircuit         | File                          |
|---------|--------------------|-------------------------------|
| bias    | recalsense_bias    | ip/recalsense_bias.spice      |
| ota     | recalsense_ota     | ip/recalsense_ota.spice       |
| diffnet | recalsense_diffnet | ip/recalsense_diffnet.spice   |
| trimdac | recalsense_trimdac | ip/recalsense_trimdac.spice   |
| core    | recalsense_core    | ip/recalsense_core.spice      |
| top     | recalsense         | ip/recalsense.spice           |

The top level has the following pins. VIH and VIL hold over the whole supply
range.

| Pin          | Direction | Range            | Levels                       | Function                                         |
|--------------|-----------|------------------|------------------------------|--------------------------------------------------|
| VDD          | supply    | 3.0 V to 3.6 V   |                              | supply                                           |
| VSS          | supply    | 0 V              |                              | ground                                           |
| VSP          | input     | 0.3 V to VDD     | analog                       | shunt, high side                                 |
| VSN          | input     | 0.3 V to VSP     | analog                       | shunt, low side, VSP − VSN from 0 to 100 mV      |
| VREF         | input     | 0.5 V            | analog                       | output reference                                 |
| VOUT         | output    | 0.5 V to 2.5 V   | analog                       | 20·(VSP − VSN) + VREF into 20 pF ‖ 10 kΩ          |
| EN           | input     | 0 V to VDD       | VIH ≥ 0.7 VDD, VIL ≤ 0.3 VDD | high enables the IP, low powers it down          |
| TRIM6..TRIM0 | input     | 0 V to VDD       | VIH ≥ 0.7 VDD, VIL ≤ 0.3 VDD | offset trim word, TRIM6 the MSB, nominal code 64 |

The long channels of the input inverters keep their static current small at
VIH and VIL, which the rows pin_levels and pin_levels_idd of section 2 hold.
1.8 V logic is not supported, because a threshold low enough to read 1.62 V as
high would leave the PMOS of each input inverter conducting at VDD = 3.6 V.

## 2. Results

The table gives the worst figure over the corners tt (3.3 V, 27 °C), ss
(3.0 V, −40 °C), ff (3.6 V, 85 °C), ff_lv (3.0 V, 85 °C) and
ss_cold_lv_rclow (3.0 V, −40 °C, ss, resistors and capacitors at their low
corner), and over 10 fixed-seed mismatch samples at tt where a row has
them, in the run `signoff run signoff/recalsense.toml` (SIGNOFF OPEN: the
one failing item, model_bandwidth, is on the pending list). The core is
drawn (section 3), and every bench that holds it simulates its extraction
by Magic, capacitance only, with the bias cell and the trim DAC from their
schematics with junction areas and the wire-load estimate of
ip/wireload.spice. The column Source says so for each row; only the trim
DAC's converter rows leave the core out. signoff's own messages say "on the
schematic" for these rows, because two of the three blocks are schematics.

| Row                  | Figure                          | Limit        | Worst   | Where                   | Source          |
|----------------------|---------------------------------|--------------|---------|-------------------------|-----------------|
| function_typical     | gain from EN, transient, V/V    | 19.8 to 20.2 | 19.994  | tt                      | extracted core  |
| transfer_gain        | gain error, %                   | ≤ 1          | 0.063   | ff_lv                   | extracted core  |
| ugf_cm_variation     | unity-gain spread over CM, %    | ≤ 15         | 5.46    | ss                      | extracted core  |
| noise_100k           | input noise at 100 kHz, nV/√Hz  | ≤ 40         | 30.4    | ff_lv                   | extracted core  |
| noise_1k (stretch)   | input noise at 1 kHz, nV/√Hz    | ≤ 150        | 56.5    | ff                      | extracted core  |
| offset_trimmed       | offset after trim, mV           | ≤ 0.5        | 0.182   | tt, −40 °C, 3.0 V, sample 9 | extracted core |
| offset_trimmed_tight | the same, stretch, mV           | ≤ 0.25       | 0.182   | tt, −40 °C, 3.0 V, sample 9 | extracted core |
| offset_untrimmed     | offset before trim, sigma, mV   | reported     | 0.68    | tt, 10 samples          | extracted core  |
| trim_span            | trim range, smaller side, mV    | ≥ 10         | 12.2    | ff_lv                   | extracted core  |
| cmrr_dc              | DC CMRR of the trimmed part, dB | ≥ 70         | 87.2    | tt, sample 7            | extracted core  |
| bandwidth            | −3 dB bandwidth, kHz            | ≥ 400        | 521     | ss                      | extracted core  |
| phase_margin         | loop phase margin, deg          | ≥ 55         | 73.7    | ff_lv                   | extracted core  |
| idle_current         | supply less load, µA            | ≤ 500        | 305     | tt                      | extracted core  |
| startup_fast         | settling after 1 µs ramp, µs    | ≤ 50         | 3.1     | ss                      | extracted core  |
| startup_slow         | settling after 1 ms ramp, µs    | ≤ 50         | 0       | every corner            | extracted core  |
| model_bandwidth      | model against transistors, %    | ≤ 10         | open    | model not built         | model           |
| trim_yield (stretch) | model trim yield, %             | reported     | open    | model not built         | model           |
| dac_dnl              | trim DAC DNL, LSB               | ≤ 0.5        | 0.30    | tt, sample 10           | extracted core  |
| cmrr_trim_span       | CMRR at ±10 mV of trim, dB      | ≥ 70         | 77.7    | ss_cold_lv_rclow        | extracted core  |
| cmrr_cm_gain (stretch) | common-mode gain, mean ± 3σ, µV/V | ±316     | 86      | tt, 10 samples          | extracted core  |
| dac_conv_pm          | DAC converter phase margin, deg | ≥ 55         | 86.8    | ff_lv                   | schematic       |
| dac_conv_settle      | DAC converter settling, µs      | ≤ 25         | 14.8    | ss                      | schematic       |
| en_wakeup            | settling after EN rises, µs     | ≤ 50         | 4.5     | ss                      | extracted core  |
| power_down           | supply current with EN low, µA  | ≤ 1          | 0.046   | ff_lv                   | extracted core  |
| startup_released     | start-up devices, settled, nA   | ≤ 10         | 0.0042  | ff                      | extracted core  |
| pin_levels           | VOUT shift, pins at VIH/VIL, mV | ≤ 10         | 0.0001  | ss                      | extracted core  |
| pin_levels_idd       | supply less load, VIH/VIL, µA   | ≤ 500        | 440     | ff                      | extracted core  |
| bw_cm_variation      | bandwidth spread over CM, %     | ≤ 15         | 5.62    | ss_cold_lv_rclow        | extracted core  |
| cm_step              | VOUT upset by a CM step, mV     | ≤ 25         | 21.2    | tt                      | extracted core  |
| sat_margin           | VDS − VDSAT, smallest, mV       | ≥ 50         | 53.3    | ss                      | extracted core  |

The drawn core's own configuration, signoff/core.toml, passes Magic's and
KLayout's DRC, the netgen LVS match and the extraction, and holds the
core's loop phase margin at tt, ss and ff (`signoff run
signoff/core.toml`: SIGNOFF PASS).

The rows from dac_dnl down are the project's own; the rest are the
specification's. A start-up of 0 µs means that VOUT had settled before the
ramp ended. The power_down row holds the pins at the rails; with EN at VIL
and the trim pins at VIH or VIL the supply current is at most 1.5 µA (ff,
idd_off_ua of the pins bench). Everything that is not met or not built yet
is listed, with its reason, in signoff/pending.

The CMRR rows judge the part as it ships. For each corner and sample the
cmrr bench trims the part at 27 °C and 3.3 V with the inputs shorted at
1.65 V, as the tester does, and then sweeps VSP from 0.35 V to VDD with VSN
50 mV below it at the corner's own temperature and supply; it prints the
untrimmed figure at code 64 beside it. The cmrr_span bench sweeps nominal
devices at the two codes nearest −10 mV and +10 mV of correction from code
64.

The 300-sample record at tt (doc/mismatch.rst, `make mismatch`), on the
extracted core, held every sampled row with no sample outside its limit:
cmrr_dc at worst 77.9 dB, the trimmed common-mode gain +4.1 µV/V mean and
43.6 µV/V sigma (−77.4 dB at the larger magnitude of mean ± 3σ), dac_dnl at
worst 0.38 LSB (0.35 LSB at mean plus 3σ), and the trimmed offset at worst
0.205 mV (0.239 mV at mean plus 3σ, 85 °C and 3.6 V). The crossings of the
ranges (doc/crossings.rst, `make crossings`) on the extracted core miss one
row, cm_step at ff, −40 °C, 3.6 V (27.7 mV against 25 mV), which stands in
signoff/pending with its attempts in doc/failures.rst (item 20).

Four planted faults, each a patch in tests/faults/, are caught by the runs
above. In signoff/recalsense.toml the trim DAC's MSB steered to the wrong
folding node fails dac_dnl (128 LSB), each Miller capacitor drawn as one of
its four MIM units fails phase_margin on the extraction (37.4° at ff_lv),
and the bias start-up sense device's gate tied off fails startup_fast
(VOUT stays near 0 V; the figure is the 93 µs window, a lower bound). In
signoff/core.toml one INP finger of the common-centroid pair wired to FOLDN
in the layout script fails lvs.

### Design targets

The tail of the input pair is set by a constant-gm loop (doc/tail_loop.rst)
so that gm1, and with it the trim step and the bandwidth, stays put over
the common mode. Its targets, read in the same run, are below.

| Target                                              | Goal  | tt   | ss   | ff   | ff_lv | ss_cold_lv_rclow |
|-----------------------------------------------------|-------|------|------|------|-------|------------------|
| gm1 spread, core CM 0.3 V to VDD − 0.1 V, %          | ≤ 3   | 2.27 | 3.45 | 2.66 | 2.21  | 3.40             |
| bandwidth spread, shunt CM 0.3 V to VDD, %           | ≤ 5   | 4.31 | 5.24 | 2.73 | 3.24  | 5.62             |

gm1 is read as |A|·f at 600 kHz over the five core common modes of ota_ac
(gm1_spread_pct), the bandwidth spread as bw_spread_pct of loop, both on
the extracted core in the run above. The gm1 target is missed by 0.4 points
at ss and at ss_cold_lv_rclow, and the bandwidth target by 0.24 and 0.62
points there; on the schematic the bandwidth spread was 4.62 % and 5.01 %.
doc/failures.rst (items 9 and 16) records the attempts and the reasons,
doc/layout.rst the move from schematic to extraction, and signoff/pending
lists both.

## 3. Layout

The core, the amplifier with its difference network, is drawn by the Magic
script layout/recalsense_core.tcl with the kit's device generators, 437 µm
by 612 µm. The native pair is a common centroid over two rows with a dummy
at each end of each row, the 80 resistor units are one generator call with
R1a and R1b interdigitated at the centre and R2a and R2b around them, and
the matched pairs of the folded cascode are mirrored about the core's axis
(doc/layout.rst). The picture is generated from the GDS by layout/render.py
(`make layout-picture`).

![Core layout](doc/figures/recalsense_core.png)

## 4. Use

The tools come with the machine: ngspice 45 and Magic with the SKY130 kit
under PDK_ROOT, Netgen and KLayout, which signoff runs for LVS and DRC, and
`signoff`, the project's sign-off command. Python 3 with numpy, scipy and
pytest runs the scripts and tests; the layout picture needs the KLayout
Python module ($PYTHON_EXE). Only the verdict SIGNOFF PASS on the last line
of `signoff run` is signed off. SIGNOFF OPEN means that every failing item
is on the pending list.

The core's GDS, in build/layout (not committed):

    make layout

Every bench at the typical corner, with its table:

    make table

The tests, the layout and the sign-off of every configuration in
signoff/, as CI runs them (about eight minutes on eight cores):

    make check

The shortest bench of each block at the four crossings of the ranges, about
six minutes on seven cores, outside CI:

    make crossings

The 300-sample mismatch record of the trim, CMRR and DAC rows at tt, about
105 minutes on seven cores, outside CI:

    make mismatch

## 5. Documents

| Document                      | Content                                        |
|-------------------------------|------------------------------------------------|
| doc/design_review.rst         | review findings and the runs that cover them   |
| doc/failures.rst              | design failures met, with cause and fix        |
| doc/layout.rst                | floorplan, matching patterns, extracted figures |
| doc/tail_loop.rst             | the constant-gm tail loop                      |
| doc/margins.rst               | saturation margins, tightest devices           |
| doc/crossings.rst             | the crossings of the ranges                    |
| doc/mismatch.rst              | the 300-sample mismatch record                 |
| doc/pair_characterisation.rst | native input device against source voltage     |
| doc/trimdac.rst               | the trim DAC block                             |
