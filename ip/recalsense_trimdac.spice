* ----------------------------------------------------------------------------
* recalsense_trimdac.spice   7-bit offset trim current DAC
* ----------------------------------------------------------------------------

.subckt recalsense_trimdac VDD VSS ENT ENB VREF NB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOLDP FOLDN

* ---------------------------------------------------------------- bias gating
* ENT and ENB come buffered from the bias cell. NB is passed through a
* switch so that a live bias line draws nothing here while disabled, and the
* local copy NBL is then grounded.
XNBS   NB    ENT   NBL   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD   NBL   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- amplifier tail
* w=20 l=4 on NB is a fifth of the bias block's 100/4 diode, 1 uA
XTB    PBT   NBL   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20  l=4   ad=5.8  as=5.8  pd=40.6 ps=40.6
* 1:1 PMOS mirror, long L for a stiff tail
XTPD   PBT   PBT   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP    TAIL  PBT   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPU   PBT   ENT   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD    TAIL  ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- converter amplifier
* PMOS pair, body on VDD, 20/8 for gain and a 0.5 V input
XPA    NA    VREF  TAIL  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=8   ad=5.8  as=5.8  pd=40.6 ps=40.6
XPB    VG0   RTOP  TAIL  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=8   ad=5.8  as=5.8  pd=40.6 ps=40.6
* mirror load, l=4 for output resistance
XNA    NA    NA    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB    VG0   NA    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, about 1.8 pF
XCC    VG0   VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XGD    VG0   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- follower and RT
* Native follower, so the amplifier output sits near 0.8 V and the pair's
* output device keeps about 1 V of drain-source headroom.
XM0    PG    VG0   M0S   VSS  sky130_fd_pr__nfet_05v0_nvt w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
* The native follower conducts at zero gate voltage, so its source is
* disconnected from RT while disabled.
XM0S   M0S   ENT   RTOP  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RT is 20 of the difference network's 20 kOhm units, 400 kOhm, so I_RT = 1.25 uA
XRT1   RTOP  RT1   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT2   RT1   RT2   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT3   RT2   RT3   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT4   RT3   RT4   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT5   RT4   RT5   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT6   RT5   RT6   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT7   RT6   RT7   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT8   RT7   RT8   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT9   RT8   RT9   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT10  RT9   RT10  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT11  RT10  RT11  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT12  RT11  RT12  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT13  RT12  RT13  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT14  RT13  RT14  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT15  RT14  RT15  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT16  RT15  RT16  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT17  RT16  RT17  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT18  RT17  RT18  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT19  RT18  RT19  VSS  sky130_fd_pr__res_high_po_1p41 l=85.63
XRT20  RT19  VSS   VSS  sky130_fd_pr__res_high_po_1p41 l=85.63

* ---------------------------------------------------------------- current mirror
* 1:4 PMOS copy, 5 uA into the reference, to charge the sink gate line
* (about 74 pF) in a few microseconds
XPD    PG    PG    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=8   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPC    NG    PG    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=8   nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPGU   PG    ENT   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
* 96 units, so Iu = 5 uA / 96 = 52 nA
XNR    NG    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=768 l=20  nf=96 ad=222.7 as=222.7 pd=1536.6 ps=1536.6
XNGD   NG    ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------- trim decode
* Each pin drives only a long-channel input inverter, which draws under
* 0.3 uA at 0.3 VDD or 0.7 VDD. Two minimum inverters after it give the
* full-swing TTk and TBk for the switches. The input inverters hang from a
* header and a footer that EN opens, because a pin held at VIL or VIH would
* otherwise draw through them in power-down (1.6 uA for the seven at ff).
* Disabled, each TIk is pulled low so that the inverters after it sit still.
XTGP   VDDT  ENB   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGN   VSST  ENT   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6IN  TI6   TRIM6 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6IP  TI6   TRIM6 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6ID  TI6   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6TN  TT6   TI6   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6TP  TT6   TI6   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6BN  TB6   TT6   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6BP  TB6   TT6   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5IN  TI5   TRIM5 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5IP  TI5   TRIM5 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5ID  TI5   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5TN  TT5   TI5   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5TP  TT5   TI5   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5BN  TB5   TT5   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5BP  TB5   TT5   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4IN  TI4   TRIM4 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4IP  TI4   TRIM4 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4ID  TI4   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4TN  TT4   TI4   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4TP  TT4   TI4   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4BN  TB4   TT4   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4BP  TB4   TT4   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3IN  TI3   TRIM3 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3IP  TI3   TRIM3 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3ID  TI3   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3TN  TT3   TI3   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3TP  TT3   TI3   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3BN  TB3   TT3   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3BP  TB3   TT3   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2IN  TI2   TRIM2 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2IP  TI2   TRIM2 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2ID  TI2   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2TN  TT2   TI2   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2TP  TT2   TI2   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2BN  TB2   TT2   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2BP  TB2   TT2   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1IN  TI1   TRIM1 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1IP  TI1   TRIM1 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1ID  TI1   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1TN  TT1   TI1   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1TP  TT1   TI1   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1BN  TB1   TT1   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1BP  TB1   TT1   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0IN  TI0   TRIM0 VSST  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0IP  TI0   TRIM0 VDDT  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0ID  TI0   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0TN  TT0   TI0   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0TP  TT0   TI0   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0BN  TB0   TT0   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0BP  TB0   TT0   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- binary sinks
* Unit 8/20 per finger. The kit's 5 V NMOS model bins on total width, and
* units narrower than about 7 um put the low bits in other bins (0.5 LSB of
* systematic DNL at 2 um), so the unit is 8 um wide. 160 um2 gives a
* 63/64 carry DNL sigma near 0.12 LSB.
XS0    D0    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=20  nf=1  ad=2.32   as=2.32   pd=16.58   ps=16.58
XS1    D1    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16  l=20  nf=2  ad=4.64   as=4.64   pd=32.58   ps=32.58
XS2    D2    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=32  l=20  nf=4  ad=9.28   as=9.28   pd=64.58   ps=64.58
XS3    D3    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=64  l=20  nf=8  ad=18.56  as=18.56  pd=128.58  ps=128.58
XS4    D4    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=128 l=20  nf=16 ad=37.12  as=37.12  pd=256.58  ps=256.58
XS5    D5    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=256 l=20  nf=32 ad=74.24  as=74.24  pd=512.58  ps=512.58
XS6    D6    NG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=512 l=20  nf=64 ad=148.48 as=148.48 pd=1024.58 ps=1024.58

* ---------------------------------------------------------------- steering switches
* The conducting switch stays saturated with its drain at VDD - 0.5 V or
* above, so it cascodes its sink against the folding-node voltage.
XWP6   FOLDP TT6   D6    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN6   FOLDN TB6   D6    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP5   FOLDP TT5   D5    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN5   FOLDN TB5   D5    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP4   FOLDP TT4   D4    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN4   FOLDN TB4   D4    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP3   FOLDP TT3   D3    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN3   FOLDN TB3   D3    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP2   FOLDP TT2   D2    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN2   FOLDN TB2   D2    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP1   FOLDP TT1   D1    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN1   FOLDN TB1   D1    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWP0   FOLDP TT0   D0    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XWN0   FOLDN TB0   D0    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends recalsense_trimdac
