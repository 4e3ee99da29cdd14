=====================================
recalsense_trimdac offset trim DAC
=====================================

1. Design
=========

The block sinks a binary-weighted current from the two folding nodes of the
amplifier. A voltage-to-current converter holds VREF across RT, a string of
20 res_high_po units (400 kOhm), so that 1.25 uA flows in RT. The unit is
the difference network's own (w = 1.41 um, l = 85.63 um). The converter
amplifier is a PMOS pair with a mirror load and a 1.8 pF MIM capacitor at its
output, which drives a native NMOS follower into RT. The follower current is
copied 1:4 by a PMOS mirror into a reference of 96 NMOS units, and each unit
of the array then carries Iu = 52 nA nominal.

Bit k is one NMOS sink of 2^k units (w = 8·2^k um, nf = 2^k, l = 20 um). Its
current is steered to FOLDP when TRIMk is high and to FOLDN when it is low by
a pair of NMOS switches. The conducting switch stays saturated, so it cascodes
the sink against the folding-node voltage. The unit is 8 um wide because the
5 V NMOS model bins on total width, and narrower units put the low bits in
other bins. The amplifier tail is the only load on NB.

Each TRIM pin drives one long-channel input inverter (w = 1 and 2, l = 20),
and two minimum inverters after it give the switches their full-swing gates.
The block has no enable decoder of its own. It takes the buffered enable ENT
and its complement ENB from the bias cell. While disabled, NB is disconnected,
the converter and sink gates are grounded, the PMOS mirror gates are pulled
to VDD and RT is disconnected from the native follower.

2. Pins
=======

The block has the following pins.

=========== ========= ================================================
Pin         Direction Function
=========== ========= ================================================
VDD, VSS    supply    3.0 V to 3.6 V, 0 V
ENT         input     buffered enable from the bias cell, high enables
ENB         input     complement of ENT
VREF        input     0.5 V reference
NB          input     NMOS bias line, 5 uA diode of 100/4
TRIM6..0    input     trim code, VIH ≥ 0.7 VDD, VIL ≤ 0.3 VDD
FOLDP/FOLDN output    current sinks into the folding nodes
=========== ========= ================================================

3. Performance
==============

The figures below come from the dacconv testbench on the schematic, in the
run ``signoff run signoff/recalsense.toml`` with the final circuit. The
column ss_rcl is the corner ss_cold_lv_rclow (ss, −40 °C, 3.0 V, resistors
and capacitors low). FOLDP and FOLDN are held at VDD - 0.35 V.

============================== ====== ====== ====== ====== ====== ======
Figure                         tt     ss     ff     ff_lv  ss_rcl unit
============================== ====== ====== ====== ====== ====== ======
Unit current Iu                53.4   48.1   60.5   60.0   64.1   nA
Converter loop phase margin    87.0   87.2   86.8   86.8   86.8   deg
Converter loop crossover       0.50   0.51   0.51   0.50   0.64   MHz
Converter low-frequency gain   44.1   44.8   43.2   43.2   44.8   dB
Settling after ENT, code 100   12.9   14.8   11.0   11.1   11.5   us
DNL at the 63/64 carry         -0.03  0.06   -0.08  -0.09  0.05   LSB
Supply current, code 64        8.38   7.74   9.24   9.18   9.65   uA
Supply current, ENT low        <0.001 <0.001 0.002  0.002  <0.001 uA
============================== ====== ====== ====== ====== ====== ======

Iu follows VREF/RT, so it moves with the resistor corner and its temperature
coefficient. The trim step 2·Iu/gm1 does not, because gm1 = 16·ln 16/R is
set by the tail loop's resistor R of the same unit (doc/tail_loop.rst). The full-scale current moves by less than 0.001 % as the
folding node goes from VDD - 0.5 V to VDD - 0.25 V.

The DNL of the whole DAC against mismatch comes from the dac bench, which
reads the front end's offset against code: in the 300-sample record at tt
(doc/mismatch.rst) the worst DNL over the single-bit codes and the 63/64
carry is 0.38 LSB, with a mean of 0.11 LSB and a sigma of 0.080 LSB, and
the trim step is 0.198 mV with a sigma of 0.005 mV.

4. Verification
===============

The loop can't be opened from outside the cell, so the testbench takes the
closed-loop response H from VREF to the top of RT and computes the loop gain
as T = H/(1 - H). The settling time counts from the start of the ENT edge
until the FOLDP current stays within 1 % of its final value. The run fails
when the final current is more than 20 % away from 100 units of the
operating-point Iu, when that Iu is more than 40 % away from 52 nA, or when
the current moves by 1 % or more over the last 2 us.
