* ----------------------------------------------------------------------------
* recalsense_ota.spice   Native-pair folded cascode, class-AB output
* ----------------------------------------------------------------------------

* FOLDP is the folding node of the INP device and carries the output branch,
* so current drawn from FOLDP raises OUT (the trim DAC relies on this sign).
* Junction areas assume 0.58 um of diffusion per single-finger side.

.subckt recalsense_ota VDD VSS ENT ENB INP INN OUT NB PB PC NC FOLDP FOLDN

* --------------------------------------------------------------- input pair
* Native devices with the body on the substrate: the threshold rises with
* the common mode, which keeps the pair saturated up to VDD - 0.1 V. Eight
* 100 um fingers a side hold the pair in weak inversion (17.5 uA a side)
* for the smallest VGS, which is the tail's headroom at 0.3 V.
XM1A FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1B FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1C FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1D FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1E FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1F FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1G FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM1H FOLDP INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2A FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2B FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2C FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2D FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2E FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2F FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2G FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XM2H FOLDN INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16

* Tail, 32 IB (about 35 uA at 27 C), long channel for output resistance
XMTA tail gt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=350 l=4 nf=4 ad=105 as=158 pd=358 ps=540
XMTB tail gt VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=350 l=4 nf=4 ad=105 as=158 pd=358 ps=540

* Tail reference, an eighth of the tail. Its drain is held near the tail
* node by two native fingers that copy the pair's VGS, so at a low common
* mode, where the tail has only 0.1 V to 0.2 V, the reference sees the same
* drain voltage and the tail current stays put. Above about 0.6 V the
* natives are fully on and the reference is a plain diode.
XMR  td   gt  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=87.5 l=4 ad=50.75 as=50.75 pd=176.2 ps=176.2
XMXA gt   INP td  VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XMXB gt   INN td  VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
XMRI gt   pg  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 ad=37.12 as=37.12 pd=129.16 ps=129.16

* --------------------------------------------------------------- constant-gm tail loop
* Natives MA and MB share the source node ts with the pair and carry 16 IB
* and IB, so their gates differ by n UT ln(16). R drops exactly that with IB
* through it, so IB = n UT ln(16) / R and the pair's gm1 = ID / (n UT) is a
* fixed multiple of 1/R whatever the slope factor. MA runs at eight times
* the pair's current density and MB at half, so that the pair sits at the
* middle of the span in moderate inversion too. The sink on gbr makes the
* loop negative (gain 1 - ln 16).
XMA  rx   rga ts  VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16
* R0 carries IB from MA's drain to its gate and lifts the drain by half the
* gate difference, so that MA, whose threshold is near zero hot, and MB
* through MK's gate keep their drains clear of saturation
XRL5 rx   rl5 VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XRL6 rl5  rga VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XRL1 rga   rl1 VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XRL2 rl1  rl2 VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XRL3 rl2  rl3 VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XRL4 rl3  gbr VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XMB1 dmb  gbr ts  VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16

* MK holds MB's drain about 0.15 V above ts, so that drain-induced barrier
* lowering does not enter the gate difference as ts moves
XMK1 pg   rx  dmb VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=58 as=58 pd=201.16 ps=201.16

* PMOS loop mirror, IB units of w=16 l=8 on pg. The long channel keeps
* MLA's 17 IB steady while rga climbs 1.8 V.
XMLD pg   pg  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
XMLA rx   pg  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=272 l=8 nf=8 ad=78.88 as=98.6 pd=286.6 ps=358.3
XMLN ng   pg  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
XMLT nt   pg  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
XMLC vc   vc  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
XCL  pg   VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* NMOS sinks on ng, IB units of w=40 l=20. MNB's drain follows the common
* mode, so it gets the long channel that holds the R current at IB, and a
* small drain, because gbr's capacitance to ground steals R current while
* the common mode slews. MNT has its own reference nt, 18 IB, and runs at
* the tail's density, which keeps it 64 mV above its saturation voltage with
* only 0.13 V across it (ss, -40 C, res low, common mode 0.30 V).
XMNR ng   ng  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMNB gbr  ng  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMNT ts   nt  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=720 l=10 nf=8 ad=208.8 as=261 pd=729.2 ps=911.5
XMNS nt   nt  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMNC vc   ng  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=23.2 as=23.2 pd=81.16 ps=81.16

* ts follows the tail through MW until the tail rises within about 1.5 V
* of VDD. MW then saturates and holds ts there, where MB and MK keep 0.3 V,
* and the loop current freezes; the slope factor hardly moves above that.
* MNT sinks one IB more than the replicas give, and MW takes that IB from
* the tail, so that MW always conducts and the clamp holds.
XMW  tail vc  ts  VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=11.6 as=11.6 pd=41.16 ps=41.16
* MW's gate charge would pump vc on a fast common-mode step. Four units of
* the generator's size make the 1500 um2.
XCVA vc   VSS sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
XCVB vc   VSS sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
XCVC vc   VSS sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
XCVD vc   VSS sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* Loop start-up: lsu rises unless ng is up and lok reports a healthy loop.
* XMSL then pulls pg down and XMSN lifts nt. With the sense pins near VDD the
* tail sits high, so ts can only fall through MNT, and a starved loop (MW
* off, ts near vc) would regrow over about 100 us while nt charges with the
* one IB by which MLT exceeds MNT's share. ng alone releases lsu at about a
* tenth of the loop current, which the starved state already passes.
XMSP lsp  ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMSQ lsq  NB  lsp VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.24 as=0.24 pd=2 ps=2
XMSR lsu  NB  lsq VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.24 as=0.24 pd=2 ps=2
XMSS lsu  ng  lsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5.8 as=5.8 pd=21.16 ps=21.16
* Small, so that lok's 10 nA sink turns it off within a microsecond or two
XMSX lsm  lok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMSL pg   lsu VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
* Off once lsu is low, since nt sits 0.75 V to 0.93 V above it
XMSN VDD  lsu nt  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16

* Starved-loop detector. MW conducts one IB whenever the loop is healthy,
* and only while vc - ts exceeds a native threshold. XMDR, a quarter of MW,
* pulls sd down to ts against about 60 nA from the main bias, so XMDP holds
* lok at VDD. Starved, ts rises to vc, sd goes to VDD and lok falls through
* its 10 nA sink.
XMDR sd   vc  ts  VSS sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=2.9 as=2.9 pd=11.16 ps=11.16
XMDU sd   PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMDP lok  sd  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMDN lok  NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.58 as=0.58 pd=3.16 ps=3.16

* --------------------------------------------------------------- folded cascode
* Folding sources, 11 PB units (55 uA): one side can take the whole tail
* plus half the DAC while slewing.
XMF1 FOLDP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=440 l=4 nf=8 ad=132 as=165 pd=450 ps=560
XMF2 FOLDN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=440 l=4 nf=8 ad=132 as=165 pd=450 ps=560

* PMOS cascodes, 37.5 uA each
XMC1 ga PC FOLDP VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=2 ad=17.4 as=34.8 pd=61.2 ps=122.3
XMC2 xm PC FOLDN VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=2 ad=17.4 as=34.8 pd=61.2 ps=122.3

* Wide-swing NMOS cascode mirror, input on the FOLDN side
XMN9  xm NC ym VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=11.6 as=11.6 pd=41.16 ps=41.16
XMN11 ym xm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMN10 gb NC yo VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=11.6 as=11.6 pd=41.16 ps=41.16
XMN12 yo xm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16

* --------------------------------------------------------------- class-AB control
* Floating pair between the output gates. With vbp = VDD - 2 VSG and
* vbn = 2 VGS from the diode stacks below, the translinear loops set the
* output devices' quiescent current near 100 uA.
XMFP gb vbp ga VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=8.7 as=8.7 pd=31.16 ps=31.16
XMFN ga vbn gb VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=1 ad=4.35 as=4.35 pd=16.16 ps=16.16

* PMOS stack, 5 uA: MD1 matches MP's density, MD2 matches MFP's
XMD1 pd1 pd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5.8 as=5.8 pd=21.16 ps=21.16
XMD2 vbp vbp pd1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMS1 vbp NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=58 as=58 pd=201.16 ps=201.16

* NMOS stack, 5 uA: MD3 matches MN's density, MD4 matches MFN's
XMD3 nd1 nd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=1.45 as=1.45 pd=6.16 ps=6.16
XMD4 vbn vbn nd1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMS2 vbn PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16

* --------------------------------------------------------------- output stage
* MP sources 250 uA at VOUT = 2.5 V with 0.5 V across it at VDD = 3.0 V
XMP OUT ga VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=60 as=90 pd=206 ps=306
XMN OUT gb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=2 ad=14.5 as=29 pd=51.2 ps=102.3

* Miller capacitors, about 3.8 pF each on the MIM (top plate on the gate). 3 pF
* left the bandwidth's spread over the common mode above 5 % at ss. Each is
* four units, because the kit's generator draws no side over 30 um.
XCC1A ga OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC1B ga OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC1C ga OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC1D ga OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC2A gb OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC2B gb OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC2C gb OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635
XCC2D gb OUT sky130_fd_pr__cap_mim_m3_1 w=21.635 l=21.635

* --------------------------------------------------------------- current limit
* Each output device has a sense copy on its gate. Its current, mirrored, is
* compared with one bias unit at the limit node, and the excess runs through
* a diode whose mirror pulls the output gate back. The diode keeps the limit
* node low-impedance, so the limit loop has one slow pole, at the gate.

* Source side, threshold near 1.4 mA in MP
* 1/40 of MP at its channel length. Narrower copies read up to twice their
* share, because the kit's model raises the current density below 5 um.
XLPS psense ga     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.9 as=2.9 pd=11.16 ps=11.16
* 7:1 mirror, so 35 uA of sense current meets the 5 uA reference. At
* VOUT = 2.5 V and VDD = 3.0 V, MP is near triode and the copy reads about
* twice its share, so a 5:1 mirror kept only 1.3x margin there at ff_lv.
XLPD psense psense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=14 l=1 ad=8.12 as=8.12 pd=29.16 ps=29.16
XLPM plimit psense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* One PB unit, 5 uA
XLPR plimit PB     VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16
* The clamp is 32 diodes wide, so about 1.5 uA of excess gives the 50 uA
* that overrides the largest pull-down of the folded cascode on ga
XLPK plimit plimit VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XLPC ga     plimit VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=9.28 as=18.56 pd=33.16 ps=66.32

* Sink side, threshold near 1 mA in MN
* 1/50 of MN at its channel length. The NMOS density holds down to 1 um.
XLNS nsense gb     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
* 4:1 mirror, so the comparison runs at 5 uA as on the source side
XLND nsense nsense VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
XLNM nlimit nsense VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* One NB unit, 5 uA
XLNR nlimit NB     VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=58 as=58 pd=201.16 ps=201.16
* The clamp is 16 diodes wide, so about 2.5 uA of excess gives the 40 uA
* that overrides the largest pull-up of the folded cascode on gb
XLNK nlimit nlimit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XLNC gb     nlimit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=9.28 as=9.28 pd=33.16 ps=33.16

* Power-down holds the sense nodes and both clamps off
XPLA psense ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPLB plimit ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPLC nsense ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPLD nlimit ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16

* --------------------------------------------------------------- power-down
* ENT and ENB come buffered from the bias cell. Disabled, both output gates
* are pulled off and the inner bias nodes parked, so VOUT is held only by
* its load.
XPA  ga  ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPB  gb  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPGT gt  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPX  xm  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPVN vbn ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPVP vbp ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPPG pg  ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPNG ng  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPNT nt  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPLS lsu ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPSD sd  ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XPLK lok ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16

.ends recalsense_ota
