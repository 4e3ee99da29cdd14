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
them. Every figure comes from the schematic with junction areas and the
wire-load estimate of ip/wireload.spice, in the run
`signoff run signoff/recalsense.toml` (SIGNOFF OPEN: every failing item is
on the pending list). The core is not drawn yet, so no figure comes from an
extracted layout.

| Row                  | Figure                          | Limit        | Worst   | Where                   |
|----------------------|---------------------------------|--------------|---------|-------------------------|
| function_typical     | gain from EN, transient, V/V    | 19.8 to 20.2 | 19.994  | tt                      |
| transfer_gain        | gain error, %                   | ≤ 1          | 0.064   | ff_lv                   |
| ugf_cm_variation     | unity-gain spread over CM, %    | ≤ 15         | 5.40    | ss_cold_lv_rclow        |
| noise_100k           | input noise at 100 kHz, nV/√Hz  | ≤ 40         | 30.4    | ff_lv                   |
| noise_1k (stretch)   | input noise at 1 kHz, nV/√Hz    | ≤ 150        | 56.6    | ff                      |
| offset_trimmed       | offset after trim, mV           | ≤ 0.5        | 0.217   | tt, −40 °C, 3.0 V, sample 7 |
| offset_trimmed_tight | the same, stretch, mV           | ≤ 0.25       | 0.217   | tt, −40 °C, 3.0 V, sample 7 |
| offset_untrimmed     | offset before trim, sigma, mV   | reported     | 0.80    | tt, 10 samples          |
| trim_span            | trim range, smaller side, mV    | ≥ 10         | 12.3    | ff_lv                   |
| cmrr_dc              | DC CMRR of the trimmed part, dB | ≥ 70         | 82.0    | tt, sample 6            |
| bandwidth            | −3 dB bandwidth, kHz            | ≥ 400        | 507     | ss                      |
| phase_margin         | loop phase margin, deg          | ≥ 55         | 77.8    | ff_lv                   |
| idle_current         | supply less load, µA            | ≤ 500        | 303     | tt                      |
| startup_fast         | settling after 1 µs ramp, µs    | ≤ 50         | 2.5     | ss                      |
| startup_slow         | settling after 1 ms ramp, µs    | ≤ 50         | 0       | every corner            |
| model_bandwidth      | model against transistors, %    | ≤ 10         | open    | model not built         |
| trim_yield (stretch) | model trim yield, %             | reported     | open    | model not built         |
| dac_dnl              | trim DAC DNL, LSB               | ≤ 0.5        | 0.30    | tt, sample 10           |
| cmrr_trim_span       | CMRR at ±10 mV of trim, dB      | ≥ 70         | 77.6    | ss_cold_lv_rclow        |
| cmrr_cm_gain (stretch) | common-mode gain, mean ± 3σ, µV/V | ±316     | 139     | tt, 10 samples          |
| dac_conv_pm          | DAC converter phase margin, deg | ≥ 55         | 86.8    | ff_lv                   |
| dac_conv_settle      | DAC converter settling, µs      | ≤ 25         | 14.8    | ss                      |
| en_wakeup            | settling after EN rises, µs     | ≤ 50         | 3.4     | ss                      |
| power_down           | supply current with EN low, µA  | ≤ 1          | 0.046   | ff_lv                   |
| startup_released     | start-up devices, settled, nA   | ≤ 10         | 0.0042  | ff                      |
| pin_levels           | VOUT shift, pins at VIH/VIL, mV | ≤ 10         | 0.0002  | ss_cold_lv_rclow        |
| pin_levels_idd       | supply less load, VIH/VIL, µA   | ≤ 500        | 436     | ff                      |
| bw_cm_variation      | bandwidth spread over CM, %     | ≤ 15         | 5.01    | ss_cold_lv_rclow        |
| cm_step              | VOUT upset by a CM step, mV     | ≤ 25         | 17.4    | ss_cold_lv_rclow        |
| sat_margin           | VDS − VDSAT, smallest, mV       | ≥ 50         | 54      | ss                      |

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

The 300-sample record at tt (doc/mismatch.rst, `make mismatch`) held every
sampled row with no sample outside its limit: cmrr_dc at worst 77.7 dB,
the trimmed common-mode gain +5.7 µV/V mean and 42.9 µV/V sigma (−77.4 dB
at the larger magnitude of mean ± 3σ), dac_dnl at worst 0.38 LSB (0.35 LSB
at mean plus 3σ), and the trimmed offset at worst 0.217 mV (0.236 mV at
mean plus 3σ, 85 °C and 3.6 V). The crossings of the ranges
(doc/crossings.rst, `make crossings`) found one row missed, sat_margin at
ss, −40 °C, 3.0 V with the passives low, which was mended and kept as the
corner ss_cold_lv_rclow.

The three planted circuit faults of signoff/recalsense.toml, each a patch
in tests/faults/, are caught in the same run: the trim DAC's MSB steered to
the wrong folding node fails dac_dnl (128 LSB), both Miller capacitors a
decade small fail phase_margin (14.6° at ff_lv), and the bias start-up
sense device's gate tied off fails startup_fast (VOUT stays near 0 V; the
figure is the 93 µs window, a lower bound).

### Design targets

The tail of the input pair is set by a constant-gm loop (doc/tail_loop.rst)
so that gm1, and with it the trim step and the bandwidth, stays put over
the common mode. Its targets, read in the same run, are below.

| Target                                              | Goal  | tt   | ss   | ff   | ff_lv | ss_cold_lv_rclow |
|-----------------------------------------------------|-------|------|------|------|-------|------------------|
| gm1 spread, core CM 0.3 V to VDD − 0.1 V, %          | ≤ 3   | 2.25 | 3.44 | 2.74 | 2.29  | 3.40             |
| bandwidth spread, shunt CM 0.3 V to VDD, %           | ≤ 5   | 3.80 | 4.62 | 2.80 | 3.33  | 5.01             |

gm1 is read as |A|·f at 600 kHz over the five core common modes of ota_ac
(gm1_spread_pct), the bandwidth spread as bw_spread_pct of loop. The gm1
target is missed by 0.4 points at ss and at ss_cold_lv_rclow, and the
bandwidth target by 0.01 points at ss_cold_lv_rclow; doc/failures.rst
(items 9 and 16) records the attempts and the reasons, and
signoff/pending lists both.

## 3. Use

The tools come with the machine: ngspice 45 with the SKY130 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Python 3 with numpy,
scipy and pytest runs the scripts and tests. Only the verdict SIGNOFF PASS on
the last line of `signoff run` is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Every bench at the typical corner, with its table:

    make table

The tests and the sign-off of every configuration in signoff/, as CI runs
them (about three minutes on eight cores):

    make check

The shortest bench of each block at the four crossings of the ranges, about
six minutes on seven cores, outside CI:

    make crossings

The 300-sample mismatch record of the trim, CMRR and DAC rows at tt, about
40 minutes on seven cores, outside CI:

    make mismatch

## 4. Documents

| Document                      | Content                                        |
|-------------------------------|------------------------------------------------|
| doc/design_review.rst         | review findings and the runs that cover them   |
| doc/failures.rst              | design failures met, with cause and fix        |
| doc/tail_loop.rst             | the constant-gm tail loop                      |
| doc/margins.rst               | saturation margins, tightest devices           |
| doc/crossings.rst             | the crossings of the ranges                    |
| doc/mismatch.rst              | the 300-sample mismatch record                 |
| doc/pair_characterisation.rst | native input device against source voltage     |
| doc/trimdac.rst               | the trim DAC block                             |
