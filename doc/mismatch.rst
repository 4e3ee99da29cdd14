Mismatch record
===============

1. Run
------

``make mismatch`` runs the benches trim, cmrr and dac at the typical corner
(tt, 27 °C, 3.3 V) with 300 fixed-seed mismatch samples of the kit's
transistor and resistor models, and then prints the statistics of every
sampled row with bench/mismatch_summary.py. The run is

    signoff sim signoff/recalsense.toml trim cmrr dac --corner tt --samples 300 -j 7 --out build/mismatch

on the schematic with junction areas and the wire-load estimate, after MNT
was widened for the crossings (doc/failures.rst, item 15). It took 40
minutes on seven cores. The Miller capacitors grew from 3 pF to about
3.8 pF after this run (item 16). The three benches solve operating points
and DC sweeps only, where no capacitor carries current, and a larger
capacitor adds no device to the netlist, so the mismatch draws and every
figure below stand for the final circuit; the record was not run again. The trim bench trims each sample at 27 °C and
3.3 V and reads the trimmed offset at −40 °C and 85 °C and at 3.0 V and
3.6 V. The cmrr bench trims each sample in the same way and then sweeps
the shunt common mode from 0.35 V to VDD at the code found, so cmrr_dc is
the trimmed part's figure. The dac bench reads the offset against code with
the pins at code 0, 127, 63, 64 and each single bit.

2. Rows
-------

The table below gives the summary's figures for this run, with the units
added to the row names. Sigma is the sample standard deviation. A row with an upper limit counts its largest value as
the worst, one with a lower limit its smallest.

====================  ===================  ===  =======  =======  ======  =================  =======  =======
Row                   Point                N    Mean     Sigma    Worst   Mean −/+ 3 sigma   Limit    Outside
====================  ===================  ===  =======  =======  ======  =================  =======  =======
cmrr_dc (dB)          tt                   300  92.4     8.247    77.72   67.66 / 117.1      ≥ 70     0
dac_dnl (LSB)         tt                   300  0.1119   0.07953  0.3802  −0.1267 / 0.3505   ≤ 0.5    0
offset_trimmed (mV)   tt temp=−40 vdd=3.0  300  0.0719   0.05176  0.2168  −0.08339 / 0.2272  ≤ 0.5    0
offset_trimmed (mV)   tt temp=−40 vdd=3.6  300  0.05421  0.03342  0.1483  −0.04604 / 0.1545  ≤ 0.5    0
offset_trimmed (mV)   tt temp=85 vdd=3.0   300  0.05075  0.03109  0.1252  −0.04251 / 0.144   ≤ 0.5    0
offset_trimmed (mV)   tt temp=85 vdd=3.6   300  0.07716  0.05302  0.1862  −0.08191 / 0.2362  ≤ 0.5    0
offset_trimmed_tight  tt temp=−40 vdd=3.0  300  0.0719   0.05176  0.2168  −0.08339 / 0.2272  ≤ 0.25   0
offset_trimmed_tight  tt temp=−40 vdd=3.6  300  0.05421  0.03342  0.1483  −0.04604 / 0.1545  ≤ 0.25   0
offset_trimmed_tight  tt temp=85 vdd=3.0   300  0.05075  0.03109  0.1252  −0.04251 / 0.144   ≤ 0.25   0
offset_trimmed_tight  tt temp=85 vdd=3.6   300  0.07716  0.05302  0.1862  −0.08191 / 0.2362  ≤ 0.25   0
====================  ===================  ===  =======  =======  ======  =================  =======  =======

No sample falls outside any limit. The worst samples are 274 for cmrr_dc
(77.7 dB), 264 for dac_dnl (0.38 LSB) and 7 for the trimmed offset
(0.217 mV at −40 °C and 3.0 V). The stretch row offset_trimmed_tight
(0.25 mV) holds at mean plus 3σ at every temperature and supply, with
0.236 mV at 85 °C and 3.6 V the nearest.

3. Figures the benches print beside the rows
--------------------------------------------

The figures below come from the same run, read from each sample's log.

=====================================  =======  ========  =======  =======  ============
Figure                                 Mean     Sigma     Least    Largest  Limit
=====================================  =======  ========  =======  =======  ============
common-mode gain, trimmed (µV/V)       +5.66    42.9      −130.0   +113.3   ±316 (70 dB)
CMRR untrimmed, code 64 (dB)           92.1     7.83      77.6     119      −
untrimmed offset (mV), 27 °C, 3.3 V    +0.228   0.641     −1.70    +2.16    reported
trim code found                        62.8     3.26      53       73       0 to 127
trim span, smaller side (mV)           12.48    0.308     11.44    13.50    ≥ 10
trim step (mV)                         0.1980   0.00487   0.1815   0.2136   −
=====================================  =======  ========  =======  =======  ============

4. CMRR and the common-mode gain
--------------------------------

Read literally on the dB figure, cmrr_dc's mean minus 3σ is 67.7 dB, below
the 70 dB limit, although no sample of the 300 comes within 7 dB of it. The
dB figure is −20·log10 of the magnitude of the input-referred common-mode
gain, so its distribution is folded at zero gain and stretched towards high
values: the mean and sigma of the dB figure describe neither tail. The
quantity that the mismatch spreads is the common-mode gain itself, which
comes from the ratio error of R2a/R1a against R2b/R1b and of the pair and
DAC after the trim, and is near normal: mean +5.7 µV/V, sigma 42.9 µV/V.
The limit of 70 dB is a gain of 316 µV/V either way, and the gain's mean
∓ 3σ lies at −123 µV/V and +134 µV/V, inside it. The largest magnitude at
mean plus 3σ is 134.5 µV/V, which is −77.4 dB, below the −70 dB target for
the trimmed part. The stretch row cmrr_cm_gain judges this figure on the
ten CI samples at every corner.

The untrimmed part, at code 64, has a median of 90.6 dB and a worst sample
of 77.6 dB, against a median of 84 dB and a worst of 68.7 dB with the earlier
w = 1 µm units (doc/failures.rst, item 13). The trim moves the common-mode
gain little, because the tail loop holds gm1 flat over the common mode
(doc/tail_loop.rst): the trimmed median is 90.9 dB and six samples lie
below 80 dB.

5. What was not run
-------------------

The record covers the typical corner only. The other corners and the
crossings run ten samples each in CI and in ``make crossings``. The
offset before trim is read at 27 °C and 3.3 V only, and the noise, loop
and start-up benches were not run with 300 samples.
