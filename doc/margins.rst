Saturation margins
==================

1. Check
--------

Every transistor that sets a bias current or carries the signal must stay
saturated with at least 50 mV to spare. For an NMOS the margin is
VDS − VDSAT, for a PMOS it is ``|VDS| − |VDSAT|``, and it must hold at each
corner (tt, ss, ff, ff_lv and ss_cold_lv_rclow) over the operating range.
The row sat_margin holds the smallest margin (margins.margin_min_mv) to this
limit.

The testbench bench/margins.py builds its own deck at each corner from the
kit header and the cells that signoff supplies (the bias cell, the trim DAC
and the core) and the bias lines' wire loads.
The bias cell (XBIAS), the trim DAC at code 64 (XDAC) and the core (XCORE)
are placed one by one at the top level as in ota_ac, with 20 pF in parallel
with 10 kΩ on VOUT. The device list is read from the simulated netlists,
every instance of a kit MOSFET with its hierarchical path, so a device that
is added to a block is judged without a change to the bench. After each
operating point the deck prints vds, vdsat and id of every device. VDSAT is
the saturation voltage of the kit's BSIM4 models as ngspice reports it. The
bench writes every device at every point to margins.txt in its run folder.

With the core drawn, the core in the deck is its extraction, whose
transistors are numbered fingers. The bench names each after the schematic
device with the same model and nets (recalsense.saturation.schematic_names),
turns vds of a finger drawn with drain and source swapped, and reports the
dummies, whose terminals are all on one rail (24 in the redrawn core), as
layout dummies. A finger
with no schematic match fails the bench. The sign-off of ``.ci/run`` at
6af3470, on the extraction of the redrawn core, gives these smallest
margins:

================  ==========  =============================  ==================
Corner            Margin      Device                         Point
================  ==========  =============================  ==================
tt                70.3 mV     MB1                            cm3.20_out1.50
ss                54.7 mV     MF1                            cm1.65_out0.55
ff                80.2 mV     MA                             cm0.30_out1.50
ff_lv             71.4 mV     MK1                            cm2.90_out1.50
ss_cold_lv_rclow  53.9 mV     MR                             cm0.30_out1.50
================  ==========  =============================  ==================

The bench fails when ngspice reports an error, when a device has no value or
a value that is not a number, when VOUT lies more than 50 mV from
20·(VSP − VSN) + VREF at any point, or when an exclusion matches no device.

2. Operating points
-------------------

The operating points are those of every run. The tables of the following
sections come from the schematic, before the core was drawn.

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
In the present netlists 80 of the 179 kit MOSFETs are judged.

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
estimate, in the run ``signoff run signoff/recalsense.toml`` with the final
circuit, at the corners tt, ss, ff, ff_lv and ss_cold_lv_rclow (ss, −40 °C,
3.0 V, resistors and capacitors at their low corner). The smallest margin at
each corner is given below.

=================  =======  =========  ===========  ===========  ================
Corner             VDD (V)  Temp (°C)  Margin (mV)  Device       Point
=================  =======  =========  ===========  ===========  ================
tt                 3.3      27         69.9         XMB1         cm3.20_out1.50
ss                 3.0      −40        54.0         XMF1         cm1.65_out0.55
ff                 3.6      85         79.4         XMA          cm0.30_out1.50
ff_lv              3.0      85         73.3         XMK1         cm2.90_out1.50
ss_cold_lv_rclow   3.0      −40        55.1         XMR          cm0.30_out1.50
=================  =======  =========  ===========  ===========  ================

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
XMN12           mirror sink, output side      cm3.20_out1.50     0.322      0.208        114.0
XMN11           mirror sink, input side       cm3.20_out1.50     0.322      0.208        114.7
XMR             tail reference                cm0.30_out1.50     0.207      0.076        131.6
XMNT            sink on ts, 18·IB             cm0.30_out1.50     0.224      0.083        141.6
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.232      0.084        148.6
XMTA, XMTB      tail                          cm0.30_out1.50     0.225      0.076        148.8
XMNB            sink on gbr, IB               cm0.30_out1.50     0.299      0.108        191.4
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ss are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMF1            folding source, FOLDP         cm1.65_out0.55    −0.166     −0.112         54.0
XMB1            loop sense replica MB, IB     cm2.90_out1.50     0.097      0.042         55.3
XMF2            folding source, FOLDN         cm1.65_out2.45    −0.169     −0.112         56.9
XMR             tail reference                cm0.30_out1.50     0.123      0.055         68.1
XMNT            sink on ts, 18·IB             cm0.30_out1.50     0.137      0.059         78.0
XMTA, XMTB      tail                          cm0.30_out1.50     0.137      0.055         81.8
XMN12           mirror sink, output side      cm1.65_out2.45     0.228      0.143         84.2
XMN11           mirror sink, input side       cm1.65_out2.45     0.228      0.143         84.5
XMS1            class-AB stack sink on vbp    cm0.30_out1.50     0.233      0.051        181.2
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.287      0.061        226.0
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ff are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.185      0.106         79.4
XMB1            loop sense replica MB, IB     cm3.50_out1.50     0.149      0.067         82.2
XMF1            folding source, FOLDP         cm3.50_out1.50    −0.300     −0.198        102.6
XMF2            folding source, FOLDN         cm3.50_out1.50    −0.310     −0.198        112.7
XMN12           mirror sink, output side      cm3.50_out1.50     0.420      0.276        144.3
XMN11           mirror sink, input side       cm3.50_out1.50     0.422      0.276        146.8
XMN10           mirror cascode, output side   cm1.65_out2.45     0.346      0.195        150.9
XM2A to XM2H    input pair, INN side          cm3.50_out1.50     0.226      0.073        153.5
XMK1            cascode on MB's drain         cm3.50_out1.50     0.222      0.067        155.1
XMNB            sink on gbr, IB               cm0.30_out1.50     0.297      0.142        155.6
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ff_lv are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMK1            cascode on MB's drain         cm2.90_out1.50     0.140      0.066         73.3
XMA             loop replica diode MA, 16·IB  cm0.30_out1.50     0.184      0.106         78.2
XMB1            loop sense replica MB, IB     cm2.90_out1.50     0.150      0.066         83.6
XM2A to XM2H    input pair, INN side          cm2.90_out1.50     0.163      0.072         91.5
XM1A to XM1H    input pair, INP side          cm2.90_out1.50     0.171      0.072         98.9
XMF1            folding source, FOLDP         cm1.65_out0.55    −0.296     −0.197         98.9
XMF2            folding source, FOLDN         cm1.65_out2.45    −0.304     −0.197        106.9
XMN10           mirror cascode, output side   cm1.65_out2.45     0.336      0.194        141.7
XMN12           mirror sink, output side      cm1.65_out2.45     0.415      0.273        141.7
XMN11           mirror sink, input side       cm1.65_out2.45     0.418      0.273        145.0
==============  ============================  ===============  =======  =========  ===========

The ten tightest devices at ss_cold_lv_rclow are listed below.

==============  ============================  ===============  =======  =========  ===========
Device          Function                      Point            VDS (V)  VDSAT (V)  Margin (mV)
==============  ============================  ===============  =======  =========  ===========
XMR             tail reference                cm0.30_out1.50     0.116      0.061         55.1
XMB1            loop sense replica MB, IB     cm2.90_out1.50     0.098      0.043         55.7
XMF1            folding source, FOLDP         cm1.65_out0.55    −0.191     −0.127         63.9
XMNT            sink on ts, 18·IB             cm0.30_out1.50     0.129      0.065         64.2
XMF2            folding source, FOLDN         cm1.65_out2.45    −0.194     −0.127         66.9
XMTA, XMTB      tail                          cm0.30_out1.50     0.129      0.061         68.5
XMN12           mirror sink, output side      cm1.65_out2.45     0.262      0.162         99.9
XMN11           mirror sink, input side       cm1.65_out2.45     0.262      0.162        100.2
XMS1            class-AB stack sink on vbp    cm0.30_out1.50     0.189      0.056        132.7
XMNB            sink on gbr, IB               cm0.30_out1.50     0.302      0.085        217.4
==============  ============================  ===============  =======  =========  ===========

5. Changes made for the limit
-----------------------------

The first run of this bench found four devices of the constant-gm tail loop
below 50 mV: MK 2 mV (ff_lv, top of the range), MA 17 mV (ff, 0.30 V), MB
23 mV to 32 mV (every corner) and MNT 37 mV (ss, 0.30 V). MA's drain and
MK's gate were lifted by a resistor that carries IB, MW was narrowed and its
gate diode returned to the loop's own density, and MNT was made half as
dense. doc/failures.rst (item 12) gives the causes. The crossings of the
ranges (doc/crossings.rst) then found MNT at 44.8 mV at ss, −40 °C, 3.0 V
with the passives low, and MNT was widened to the tail's density (item 15).
The nearest devices are now the folding sources at ss, with 54 mV.
