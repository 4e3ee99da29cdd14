Native pair characterisation
============================

1. Device and bias
------------------

The input pair of the ota is the kit's native NMOS, sky130_fd_pr__nfet_05v0_nvt,
with its body on VSS (the substrate), so its threshold rises with its source
voltage. Each side of the pair is four parallel instances of W = 100 µm,
L = 1 µm (the widest single instance in the kit's bins) and carries 17.5 µA.
One instance is therefore characterised at 4.375 µA, and one instance carrying
the whole 17.5 µA is run beside it for comparison.

The gate stands for the core common mode and is swept from 0.30 V to
VDD − 0.10 V in 10 mV steps. The drain is held at VDD − 0.35 V, the folding
node's level, and an ideal bench source draws the fixed current from the
source to ground, so the source voltage is the headroom left to the tail. The
slope factor is n = 1 + gmbs/gm and Vth is the model's own threshold. The
inversion coefficient is estimated from gm/ID by the EKV interpolation,
IC = ((2/g − 1)² − 1)/4 with g = n·UT·gm/ID. In the kit's model gm/ID differs
by only about 5 % between 4.375 µA and 17.5 µA, far less than the EKV law gives
for a factor of four in current, so IC is a rough figure that ranks the
operating points.

The four corners of the specification are run with the kit's combined models
and the FET corner named below. The resistor and capacitor corners do not
affect a lone MOS device.

======  ==========  ========  ===========
Corner  FET corner  VDD (V)   Temp. (°C)
======  ==========  ========  ===========
tt      tt               3.3           27
ss      ss               3.0          −40
ff      ff               3.6           85
ff_lv   ff               3.0           85
======  ==========  ========  ===========

Every figure in this note comes from the schematic of the lone device, in the
run ``make pair-char`` (bench/pair_char.py driving bench/pair_char.sp in
ngspice-45). No mismatch, wire load or layout parasitic is included.

2. Operating points at the design current
-----------------------------------------

The table below gives one instance at 4.375 µA at each corner and core common
mode (VCM, the gate voltage). VDS is the pair's drain-source voltage with the
drain at VDD − 0.35 V.

======  =======  ======  =======  =======  =======  ==========  =======  ===========  =====  ====
Corner  VCM (V)  VS (V)  VGS (V)  Vth (V)  VDS (V)  VDSsat (V)  gm (µS)  gm/ID (1/V)      n    IC
======  =======  ======  =======  =======  =======  ==========  =======  ===========  =====  ====
tt         0.30   0.208    0.092    0.051    2.742       0.059    116.3        26.57  1.192  0.27
tt         0.60   0.460    0.140    0.100    2.490       0.060    118.3        27.04  1.177  0.26
tt         1.00   0.799    0.201    0.160    2.151       0.060    120.3        27.50  1.163  0.25
tt         1.65   1.357    0.293    0.252    1.593       0.061    122.7        28.04  1.149  0.24
tt         2.30   1.920    0.380    0.339    1.030       0.062    124.4        28.43  1.140  0.23
tt         2.90   2.444    0.456    0.415    0.506       0.063    125.5        28.70  1.133  0.22
tt         3.20   2.706    0.494    0.452    0.244       0.063    126.0        28.80  1.131  0.22
ss         0.30   0.114    0.186    0.144    2.536       0.047    147.1        33.61  1.197  0.29
ss         0.60   0.365    0.235    0.193    2.285       0.047    150.0        34.28  1.180  0.28
ss         1.00   0.704    0.296    0.255    1.946       0.048    152.8        34.92  1.165  0.27
ss         1.65   1.262    0.388    0.347    1.388       0.048    156.0        35.66  1.149  0.26
ss         2.30   1.826    0.474    0.433    0.824       0.049    158.3        36.17  1.139  0.25
ss         2.60   2.088    0.512    0.471    0.562       0.049    159.1        36.37  1.135  0.25
ss         2.90   2.350    0.550    0.508    0.300       0.050    159.8        36.53  1.132  0.24
ff         0.30   0.295    0.005   -0.034    2.955       0.070     98.6        22.55  1.188  0.25
ff         0.60   0.547    0.053    0.014    2.703       0.071    100.2        22.91  1.175  0.25
ff         1.00   0.886    0.114    0.075    2.364       0.071    101.8        23.27  1.163  0.24
ff         1.65   1.444    0.206    0.167    1.806       0.072    103.7        23.70  1.149  0.23
ff         2.30   2.007    0.293    0.254    1.243       0.073    105.0        24.00  1.141  0.22
ff         3.20   2.791    0.409    0.369    0.459       0.074    106.4        24.31  1.132  0.21
ff         3.50   3.054    0.446    0.406    0.196       0.075    106.6        24.37  1.130  0.21
ff_lv      0.30   0.290    0.010   -0.029    2.360       0.070     98.6        22.55  1.188  0.25
ff_lv      0.60   0.542    0.058    0.019    2.108       0.071    100.2        22.91  1.175  0.25
ff_lv      1.00   0.881    0.119    0.080    1.769       0.071    101.8        23.27  1.163  0.24
ff_lv      1.65   1.439    0.211    0.172    1.211       0.072    103.7        23.70  1.149  0.23
ff_lv      2.30   2.001    0.299    0.259    0.649       0.073    105.0        24.01  1.141  0.22
ff_lv      2.60   2.262    0.338    0.298    0.388       0.074    105.5        24.12  1.138  0.21
ff_lv      2.90   2.523    0.377    0.336    0.127       0.074    105.5        24.12  1.135  0.22
======  =======  ======  =======  =======  =======  ==========  =======  ===========  =====  ====

3. Summary per corner
---------------------

The headroom at both ends of the range, the slope factor and the spread of gm
over the whole sweep are summarised below for both currents. The spread is
(max − min)/min of gm over every 10 mV step with the current held exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - VS at 0.30 V, 4.375 µA (V)
     - VS at 0.30 V, 17.5 µA (V)
     - VDS at top, 4.375 µA (V)
     - VDS at top, 17.5 µA (V)
     - n at 0.30 V
     - n at top
     - gm spread, 4.375 µA (%)
     - gm spread, 17.5 µA (%)
   * - tt
     - 0.208
     - 0.164
     - 0.244
     - 0.287
     - 1.192
     - 1.131
     - 8.4
     - 7.5
   * - ss
     - 0.114
     - 0.079
     - 0.300
     - 0.334
     - 1.197
     - 1.132
     - 8.7
     - 7.9
   * - ff
     - 0.295
     - 0.243
     - 0.196
     - 0.247
     - 1.188
     - 1.130
     - 8.1
     - 7.3
   * - ff_lv
     - 0.290
     - 0.238
     - 0.127
     - 0.178
     - 1.188
     - 1.135
     - 7.2
     - 6.5

The slope factor falls from about 1.19 to 1.13 at every corner, and the
estimated inversion coefficient is 0.21 to 0.29 at 4.375 µA and 0.30 to 0.38 at
17.5 µA.
At tt the side's gm1 (four instances) is 0.47 mS at the bottom of the range and
0.50 mS at the top. The corner-to-corner change of gm in the tables is set by
the fixed bench current and is not the design's, because the bias scales the
tail with temperature.

4. Consequences for the input stage
-----------------------------------

4.1 Tail headroom at the bottom of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst case is ss at −40 °C and VCM = 0.30 V, where VGS is 0.186 V and the
tail is left 114 mV with four instances per side. A single instance carrying
the whole 17.5 µA needs 0.221 V and leaves the tail only 79 mV. Both are below
the 130 mV to 150 mV that the recalsense architecture (section 4.1) took for
this point, and the four-instance side clears the 110 mV tail budget by 4 mV
only. 114 mV is about
5.7·UT at −40 °C. A sink near weak inversion saturates within it, but a
cascoded tail does not fit. The long-channel tail must therefore be sized wide
enough to run near weak inversion, and the pair must not be narrowed without
rechecking this point.

4.2 Pair drain-source voltage at the top of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst case is ff_lv at VCM = VDD − 0.10 V = 2.90 V, where the source sits
0.377 V below the gate and the pair has 0.127 V across it with the drain at
VDD − 0.35 V, against a VDSsat of 0.074 V. gm no longer rises there (105.5 µS at
2.60 V and at 2.90 V), so the device is at the edge of saturation. Every 10 mV
taken off the folding sources' drop adds 10 mV to the pair's VDS. With the
0.30 V budgeted for the folding sources the pair has 0.177 V (5.7·UT at 85 °C),
and a folding drop of 0.35 V is the largest that still leaves 4·UT.

4.3 Transconductance spread against the unity-gain-frequency row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unity-gain frequency is gm1/(2π·Cc), so the spread of gm goes straight into
the specification's 15 % row for unity-gain frequency over common mode. At the
design current the pair alone spreads 7.2 % to 8.7 % with an ideal tail (8.4 %
at tt). The recalsense architecture (section 4.4) budgets 7 % for the slope
factor, taking the pair at an inversion coefficient of 0.5 to 1, but the pair
sits at 0.21 to 0.29, where gm follows 1/n more closely. With the 4 % tail term
and the 2 % pole term unchanged, the sum is 14.7 % at ss, inside the row by 0.3
points. One instance at 17.5 µA (IC 0.30 to 0.38) spreads 6.5 % to 7.9 %, which
shows that a higher inversion coefficient buys part of the margin back. The
tail's output resistance must therefore hold its term well below 4 %, or the
pair must move toward moderate inversion.

4.4 Gate area
~~~~~~~~~~~~~

Four W = 100 µm, L = 1 µm instances give 400 µm² of gate per side. The offset
and flicker-noise budgets of the recalsense architecture (sections 4.2 and 4.3)
take 1000 µm² per side, so with this sizing the pair's share of the untrimmed
offset rises from 0.27 mV to about 0.42 mV one sigma (6 mV·µm), and its flicker
noise by the same ratio.

5. Sizing that followed
-----------------------

The stage as built uses eight instances a side (800 µm² of gate, 2.19 µA per
instance) after the first circuit missed the unity-gain-frequency row at ss
and ff_lv. The tail then has 141 mV at ss, −40 °C and 0.30 V, and its
current is held flat at the bottom of the range by a reference whose drain
follows the tail voltage. The folding sources take 0.16 V to 0.29 V, which
leaves the pair 0.18 V at ff_lv and 2.90 V. These figures come from operating
points of the whole amplifier, not from this bench, and doc/failures.rst
(section 4) gives the runs.
