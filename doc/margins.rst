Saturation margins
==================

1. Check
--------

Every transistor that sets a bias current or carries the signal must stay
saturated with at least 50 mV to spare. For an NMOS the margin is
VDS − VDSAT, for a PMOS it is ``|VDS| − |VDSAT|``, and it must hold at each
corner (tt, ss, ff and ff_lv) over the operating range. The row sat_margin
holds the smallest margin (margins.margin_min_mv) to this limit.

The testbench bench/margins.py builds its own deck at each corner from the
kit header and leaf cells that signoff supplies, the wire loads and the core.
The bias cell (XBIAS), the trim DAC at code 64 (XDAC) and the core (XCORE)
are placed one by one at the top level as in ota_ac, with 20 pF in parallel
with 10 kΩ on VOUT. The device list is read from the simulated netlists,
every instance of a kit MOSFET with its hierarchical path, so a device that
is added to a block is judged without a change to the bench. After each
operating point the deck prints vds, vdsat and id of every device. VDSAT is
the saturation voltage of the kit's BSIM4 models as ngspice reports it. The
bench writes every device at every point to margins.txt in its run folder.

The bench fails when ngspice reports an error, when a device has no value or
a value that is not a number, when VOUT lies more than 50 mV from
20·(VSP − VSN) + VREF at any point, or when an exclusion matches no device.

2. Operating points
-------------------

The core common mode is (20·VSP + VREF)/21 with VREF = 0.5 V. The difference
network closes the loop at DC through a 1 GH inductor, as in ota_ac, so
VOUT = 20·(VSP − VSN) + VREF. The five points are listed below.

=================  ================  ===========  ========
Point              Core common mode  VSP − VSN    VOUT
=================  ================  ===========  ========
cm0.30_out1.50     0.30 V            50 mV        1.50 V
cmTOP_out1.50      VDD − 0.10 V      50 mV        1.50 V
cm1.65_out1.50     1.65 V            50 mV        1.50 V
cm1.65_out0.55     1.65 V            2.5 mV       0.55 V
cm1.65_out2.45     1.65 V            97.5 mV      2.45 V
=================  ================  ===========  ========

The top point carries its common mode in its name (cm3.20_out1.50 at tt,
cm2.90_out1.50 at ss and ff_lv, cm3.50_out1.50 at ff).

3. Excluded devices
-------------------

Devices that are not meant to be saturated are excluded by name, in the five
groups below. Diode-connected devices are judged, because a diode of a native
device, whose threshold can be near zero, is not saturated by construction.
In the present netlists 80 of the 169 kit MOSFETs are judged.

======================  ==========================================  ==========================================
Group                   Devices                                     Reason
======================  ==========================================  ==========================================
logic and power-down    enable and trim-pin inverters, power-down   logic levels, or off while EN is high
                        pulls of every block
trim DAC switches       XWP0 to XWN6, XNBS, XM0S                    closed or open switches, and the dac bench
                                                                    judges the steered current
tail-reference natives  XMXA, XMXB                                  closed switches above a core common mode
                                                                    of about 0.6 V
replica-loop switch     XMW                                         closed switch at a low common mode,
                                                                    saturated clamp near the top
start-up                XMS0 to XMS4 of the bias cell, XMSP, XMSQ,  off or pinned to a rail once the bias runs
                        XMSR, XMSS, XMSL of the amplifier
======================  ==========================================  ==========================================

4. Results
----------

The figures come from the schematic, with junction areas and the wire-load
estimate, in the runs ``signoff sim signoff/recalsense.toml margins --corner C``
for C = tt, ss, ff and ff_lv. The smallest margin at each corner is given
below.

=======  =======  =========  ===========  ===========  ================
Corner   VDD (V)  Temp (°C)  Margin (mV)  Device       Point
=======  =======  =========  ===========  ===========  ================
tt       3.3      27         69.9         XMB1         cm3.20_out1.50
ss       3.0      −40        54.0         XMF1         cm1.65_out0.55
ff       3.6      85         79.5         XMA          cm0.30_out1.50
ff_lv    3.0      85         71.0         XMK1         cm2.90_out1.50
=======  =======  =========  ===========  ===========  ================

The ten tightest devices at every corner are in the amplifier
(XCORE.XOTA), so the tables below give the instance name within it. Each
device is shown at its worst point. Parallel fingers at equal bias (XM1A to
XM1H, XM2A to XM2H, XMTA and XMTB) take one row. PMOS values keep their
negative sign.

The ten tightest devices at tt are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMB1            loop sense replica MB, IB     cm3.20_out1.50     0.125      0.055         69.9
XMF1            folding source, FOLDP         cm1.65_out0.55    −0.232     −0.155         77.2
XMF2            folding source, FOLDN         cm3.20_out1.50    −0.238     −0.155         83.1
XMN12           mirror sink, output side      cm3.20_out1.50     0.322      0.208        113.9
XMN11           mirror sink, input side       cm3.20_out1.50     0.322      0.208        114.7
XMNT            sink on ts, 18·IB             cm0.30_out1.50     0.225      0.108        116.9
XMR             tail reference                cm0.30_out1.50     0.207      0.076        131.5
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.232      0.084        148.7
XMTA, XMTB      tail                          cm0.30_out1.50     0.225      0.076        148.9
XMNB            sink on gbr, IB               cm0.30_out1.50     0.299      0.108        191.5
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ss are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMF1            folding source, FOLDP         cm1.65_out0.55    −0.166     −0.112         54.0
XMB1            loop sense replica MB, IB     cm2.90_out1.50     0.097      0.042         55.3
XMF2            folding source, FOLDN         cm1.65_out2.45    −0.169     −0.112         57.0
XMNT            sink on ts, 18·IB             cm0.30_out1.50     0.137      0.076         61.2
XMR             tail reference                cm0.30_out1.50     0.123      0.055         68.1
XMTA, XMTB      tail                          cm0.30_out1.50     0.137      0.055         81.8
XMN12           mirror sink, output side      cm1.65_out2.45     0.228      0.144         84.2
XMN11           mirror sink, input side       cm1.65_out2.45     0.228      0.144         84.5
XMS1            class-AB stack sink on vbp    cm0.30_out1.50     0.232      0.051        180.7
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.287      0.061        226.0
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ff are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.185      0.106         79.5
XMB1            loop sense replica MB, IB     cm3.50_out1.50     0.149      0.067         82.2
XMF1            folding source, FOLDP         cm3.50_out1.50    −0.300     −0.198        102.5
XMF2            folding source, FOLDN         cm3.50_out1.50    −0.310     −0.198        112.6
XMN12           mirror sink, output side      cm3.50_out1.50     0.419      0.275        144.3
XMN11           mirror sink, input side       cm3.50_out1.50     0.422      0.275        146.7
XMN10           mirror cascode, output side   cm1.65_out2.45     0.346      0.195        151.6
XMK1            cascode on MB's drain         cm3.50_out1.50     0.220      0.067        153.0
XM2A to XM2H    input pair, INN side          cm3.50_out1.50     0.226      0.073        153.8
XMNB            sink on gbr, IB               cm0.30_out1.50     0.298      0.142        155.7
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ff_lv are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMK1            cascode on MB's drain         cm2.90_out1.50     0.137      0.066         71.0
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.184      0.106         78.3
XMB1            loop sense replica MB, IB     cm2.90_out1.50     0.150      0.066         83.6
XM2A to XM2H    input pair, INN side          cm2.90_out1.50     0.164      0.072         91.8
XMF1            folding source, FOLDP         cm1.65_out0.55    −0.295     −0.197         98.8
XM1A to XM1H    input pair, INP side          cm2.90_out1.50     0.171      0.072         99.2
XMF2            folding source, FOLDN         cm1.65_out2.45    −0.304     −0.197        106.8
XMN12           mirror sink, output side      cm1.65_out2.45     0.414      0.273        141.7
XMN10           mirror cascode, output side   cm1.65_out2.45     0.336      0.194        142.5
XMN11           mirror sink, input side       cm1.65_out2.45     0.418      0.273        145.0
==============  ============================  ===============  =======  =========  ===========

5. Changes made for the limit
-----------------------------

The first run of this bench found four devices of the constant-gm tail loop
below 50 mV: MK 2 mV (ff_lv, top of the range), MA 17 mV (ff, 0.30 V), MB
23 mV to 32 mV (every corner) and MNT 37 mV (ss, 0.30 V). MA's drain and
MK's gate were lifted by a resistor that carries IB, MW was narrowed and its
gate diode returned to the loop's own density, and MNT was made half as
dense. doc/failures.rst (item 12) gives the causes. The nearest devices are
now the folding sources at ss, with 54 mV.
