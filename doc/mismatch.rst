Mismatch record
===============

1. Run
------

``make mismatch`` runs the benches trim, cmrr and dac at the typical corner
(tt, 27 °C, 3.3 V) with 300 fixed-seed mismatch samples of the kit's
transistor and resistor models, and then prints the statistics of every
sampled row with bench/mismatch_summary.py. The run is

    signoff sim signoff/recalsense.toml trim cmrr dac --corner tt --samples 300 -j 7 --out build/mismatch

on the drawn core's extraction (capacitance only), with the bias cell and
the trim DAC from their schematics. It took 105 minutes on seven cores, the
cmrr bench most of it. Each drawn finger of the pair and the mirrors is a
device with its own mismatch draw, so the samples are not those of the
earlier record on the schematic, which is compared in section 5. The trim
bench trims each sample at 27 °C and 3.3 V and reads the trimmed offset at
−40 °C and 85 °C and at 3.0 V and 3.6 V. The cmrr bench trims each sample
in the same way and then sweeps the shunt common mode from 0.35 V to VDD at
the code found, so cmrr_dc is the trimmed part's figure. The dac bench
reads the offset against code with the pins at code 0, 127, 63, 64 and each
single bit.

2. Rows
-------

The table below gives the summary's figures for this run, with the units
added to the row names. Sigma is the sample standard deviation. A row with
an upper limit counts its largest value as the worst, one with a lower
limit its smallest.

====================  ===================  ===  =======  =======  ======  =================  =======  =======
Row                   Point                N    Mean     Sigma    Worst   Mean −/+ 3 sigma   Limit    Outside
====================  ===================  ===  =======  =======  ======  =================  =======  =======
cmrr_dc (dB)          tt                   300  91.6     7.738    77.87   68.39 / 114.8      ≥ 70     0
dac_dnl (LSB)         tt                   300  0.1117   0.07973  0.3798  −0.1275 / 0.3509   ≤ 0.5    0
offset_trimmed (mV)   tt temp=−40 vdd=3.0  300  0.07208  0.05357  0.2046  −0.08863 / 0.2328  ≤ 0.5    0
offset_trimmed (mV)   tt temp=−40 vdd=3.6  300  0.05568  0.03471  0.1524  −0.04845 / 0.1598  ≤ 0.5    0
offset_trimmed (mV)   tt temp=85 vdd=3.0   300  0.05228  0.03213  0.138   −0.04412 / 0.1487  ≤ 0.5    0
offset_trimmed (mV)   tt temp=85 vdd=3.6   300  0.07615  0.05426  0.1944  −0.08663 / 0.2389  ≤ 0.5    0
offset_trimmed_tight  tt temp=−40 vdd=3.0  300  0.07208  0.05357  0.2046  −0.08863 / 0.2328  ≤ 0.25   0
offset_trimmed_tight  tt temp=−40 vdd=3.6  300  0.05568  0.03471  0.1524  −0.04845 / 0.1598  ≤ 0.25   0
offset_trimmed_tight  tt temp=85 vdd=3.0   300  0.05228  0.03213  0.138   −0.04412 / 0.1487  ≤ 0.25   0
offset_trimmed_tight  tt temp=85 vdd=3.6   300  0.07615  0.05426  0.1944  −0.08663 / 0.2389  ≤ 0.25   0
====================  ===================  ===  =======  =======  ======  =================  =======  =======

No sample falls outside any limit. The worst samples are 84 for cmrr_dc
(77.9 dB), 264 for dac_dnl (0.38 LSB) and 280 for the trimmed offset
(0.205 mV at −40 °C and 3.0 V). The stretch row offset_trimmed_tight
(0.25 mV) holds at mean plus 3σ at every temperature and supply, with
0.239 mV at 85 °C and 3.6 V the nearest.

3. Figures the benches print beside the rows
--------------------------------------------

The figures below come from the same run, read from each sample's log.

=====================================  =======  ========  =======  =======  ============
Figure                                 Mean     Sigma     Least    Largest  Limit
=====================================  =======  ========  =======  =======  ============
common-mode gain, trimmed (µV/V)       +4.14    43.6      −111.5   +127.8   ±316 (70 dB)
CMRR untrimmed, code 64 (dB)           91.2     6.96      78.0     120.7    −
untrimmed offset (mV), 27 °C, 3.3 V    +0.306   0.700     −2.03    +2.45    reported
trim code found                        62.4     3.63      52       74       0 to 127
trim span, smaller side (mV)           12.40    0.292     11.45    13.40    ≥ 10
trim step (mV)                         0.1966   0.00458   0.1824   0.2121   −
=====================================  =======  ========  =======  =======  ============

4. CMRR and the common-mode gain
--------------------------------

Read literally on the dB figure, cmrr_dc's mean minus 3σ is 68.4 dB, below
the 70 dB limit, although no sample of the 300 comes within 7 dB of it. The
dB figure is −20·log10 of the magnitude of the input-referred common-mode
gain, so its distribution is folded at zero gain and stretched towards high
values: the mean and sigma of the dB figure describe neither tail. The
quantity that the mismatch spreads is the common-mode gain itself, which
comes from the ratio error of R2a/R1a against R2b/R1b and of the pair and
DAC after the trim, and is near normal: mean +4.1 µV/V, sigma 43.6 µV/V.
The limit of 70 dB is a gain of 316 µV/V either way, and the gain's mean
∓ 3σ lies at −126.7 µV/V and +135.0 µV/V, inside it. The largest magnitude
at mean plus 3σ is 135.0 µV/V, which is −77.4 dB, below the −70 dB target
for the trimmed part. The stretch row cmrr_cm_gain judges this figure on
the ten CI samples at every corner.

The untrimmed part, at code 64, has a median of 90.6 dB and a worst sample
of 78.0 dB, against a median of 84 dB and a worst of 68.7 dB with the
earlier w = 1 µm units (doc/failures.rst, item 13). The trim moves the
common-mode gain little, because the tail loop holds gm1 flat over the
common mode (doc/tail_loop.rst): the trimmed median is 90.4 dB and four
samples lie below 80 dB.

5. The record on the schematic
------------------------------

The same run on the schematic (with junction areas and the core's
wire-load estimate, Miller capacitors of 3 pF, before the core was drawn)
gave the figures below. Its samples are other draws, because the schematic
has fewer, wider devices.

=================================  ==============  ==============
Figure                             Schematic       Extracted core
=================================  ==============  ==============
cmrr_dc, worst (dB)                77.7            77.9
common-mode gain, mean, sigma      +5.7, 42.9      +4.1, 43.6
dac_dnl, worst (LSB)               0.38            0.38
offset_trimmed, worst (mV)         0.217           0.205
offset_untrimmed, sigma (mV)       0.641           0.700
=================================  ==============  ==============

6. What was not run
-------------------

The record covers the typical corner only. The other corners and the
crossings run ten samples each in CI and in ``make crossings``. The
offset before trim is read at 27 °C and 3.3 V only, and the noise, loop
and start-up benches were not run with 300 samples.
