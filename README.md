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
(3.0 V, −40 °C), ff (3.6 V, 85 °C) and ff_lv (3.0 V, 85 °C), and over 10
fixed-seed mismatch samples at tt where a row has them. Every figure comes
from the schematic with junction areas and the wire-load estimate of
ip/wireload.spice, in the run `signoff run signoff/recalsense.toml`. The core
is not drawn yet.

| Row                  | Figure                          | Limit        | Worst   | Where               |
|----------------------|---------------------------------|--------------|---------|---------------------|
| function_typical     | gain from EN, transient         | 19.8 to 20.2 | 19.99   | tt                  |
| transfer_gain        | gain error, %                   | ≤ 1          | 0.078   | ff_lv               |
| ugf_cm_variation     | unity-gain spread over CM, %    | ≤ 15         | 10.8    | tt                  |
| noise_100k           | input noise at 100 kHz, nV/√Hz  | ≤ 40         | 31.4    | ff_lv               |
| noise_1k (stretch)   | input noise at 1 kHz, nV/√Hz    | ≤ 150        | 63.0    | ff_lv               |
| offset_trimmed       | offset after trim, mV           | ≤ 0.5        | 0.18    | tt, −40 °C, 3.0 V   |
| offset_trimmed_tight | the same, stretch, mV           | ≤ 0.25       | 0.18    | tt, −40 °C, 3.0 V   |
| offset_untrimmed     | offset before trim, sigma, mV   | reported     | 0.85    | tt                  |
| trim_span            | trim range, smaller side, mV    | ≥ 10         | 13.7    | tt                  |
| cmrr_dc              | DC CMRR, dB                     | ≥ 70         | 75.0    | tt, sample 4        |
| bandwidth            | −3 dB bandwidth, kHz            | ≥ 400        | 538     | ss                  |
| phase_margin         | loop phase margin, deg          | ≥ 55         | 78.3    | ff                  |
| idle_current         | supply less load, µA            | ≤ 500        | 269     | tt                  |
| startup_fast         | settling after 1 µs ramp, µs    | ≤ 50         | 1.1     | ss                  |
| startup_slow         | settling after 1 ms ramp, µs    | ≤ 50         | 0       | every corner        |
| dac_dnl              | trim DAC DNL, LSB               | ≤ 0.5        | 0.30    | tt, sample 10       |
| dac_conv_pm          | DAC converter phase margin, deg | ≥ 55         | 87.0    | ff_lv               |
| dac_conv_settle      | DAC converter settling, µs      | ≤ 25         | 14.8    | ss                  |
| en_wakeup            | settling after EN rises, µs     | ≤ 50         | 2.0     | ss                  |
| power_down           | supply current with EN low, µA  | ≤ 1          | 0.0061  | ff                  |
| startup_released     | start-up device, settled, nA    | ≤ 10         | 0.0042  | ff                  |
| pin_levels           | VOUT shift, pins at VIH/VIL, mV | ≤ 10         | 0.0001  | ss                  |
| pin_levels_idd       | supply less load, VIH/VIL, µA   | ≤ 500        | 386     | ff                  |
| model_bandwidth      | model against transistors, %    | ≤ 10         | open    | model not built     |
| trim_yield (stretch) | model trim yield, %             | reported     | open    | model not built     |

A start-up of 0 µs means that VOUT had settled before the ramp ended. The
power_down row holds the pins at the rails. With EN at VIL and the trim pins
at VIH or VIL the supply current is at most 1.5 µA (ff, idd_off_ua of the pins
testbench in the same run). The rows dac_dnl, dac_conv_pm, dac_conv_settle,
en_wakeup, power_down, startup_released, pin_levels and pin_levels_idd are the
project's own. Everything that is not met or not built yet is listed, with its
reason, in signoff/pending.

The CMRR rows judge the part as it ships. For each corner and sample the cmrr
bench trims the part at 27 °C and 3.3 V with the inputs shorted at 1.65 V, as
the tester does, and then sweeps VSP from 0.35 V to VDD with VSN 50 mV below
it at the corner's own temperature and supply. The cmrr_span bench sweeps
nominal devices at the two codes nearest −10 mV and +10 mV of correction from
code 64, taken from the step that it measures in the same run. With 10 samples
at each corner (`signoff sim signoff/recalsense.toml cmrr cmrr_span --corner
tt,ss,ff,ff_lv`) cmrr_dc gave at least 81.5 dB (ff_lv, sample 6). A record of
100 samples at tt (`signoff sim signoff/recalsense.toml cmrr --corner tt
--samples 100`) gave a common-mode gain of +2.0 µV/V mean and 46.6 µV/V sigma,
which is −77.0 dB at mean plus 3σ, and 76.4 dB of CMRR for the worst sample.

## 3. Use

The tools come with the machine: ngspice 45 with the SKY130 kit under
PDK_ROOT, and `signoff`, the project's sign-off command. Python 3 with numpy,
scipy and pytest runs the scripts and tests. Only the verdict SIGNOFF PASS on
the last line of `signoff run` is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Every bench at the typical corner, with its table:

    make table

The tests and the sign-off of every configuration in signoff/, as CI runs
them:

    make check

The 300-sample CMRR record of the trimmed part at tt, which takes about half
an hour on two cores:

    make cmrr-record

## 4. Documents

| Document                      | Content                                        |
|-------------------------------|------------------------------------------------|
| doc/design_review.rst         | review findings and the runs that cover them   |
| doc/failures.rst              | design failures met, with cause and fix        |
| doc/pair_characterisation.rst | native input device against source voltage     |
| doc/trimdac.rst               | the trim DAC block                             |
