* ----------------------------------------------------------------------------
* recalsense_gaintrim.spice   6-bit gain-ratio trim of the network
* ----------------------------------------------------------------------------

* Typed out by recalsense_gaintrim.py beside this file, which is the one to
* edit. Its reasons are in doc/gain_trim.rst.
*
* Each far end of R2 reaches its pin through one coarse and one fine piece of
* 5.73 um res_high_po, each chosen by a transmission gate: R2b's end (REFC)
* to VREF and R2a's end (FBC) to VOUT. Code 8*i + j selects coarse piece i
* and fine piece j, so every code has two pieces, two heads and two gates
* in each path, and one code adds 2.87 um of body (162 Ohm, 0.040 % of R2).
* Every piece has 15 um more than the code needs, so that the kit's length
* term, which is not linear in length, moves the pieces of a carry alike.
* Each gate's PMOS sits in a well tied to its own pin, VREF or VOUT: it keeps
* no body effect, its junctions load the pin rather than the path, and an
* unpowered VDD is not fed from VREF. RX, a twentieth of the paths at
* mid-scale, puts code 32 at a gain of 20.

.subckt recalsense_gaintrim VDD VSS ENT ENB GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
+ VSP VSN VSPC VSNC VREF REFC VOUT FBC

* ---------------------------------------------------------------- pin inverters
* As on the TRIM pins: a long-channel input inverter on a header and footer
* that EN opens, and its output pulled low while disabled, so that a pin at
* VIL or VIH draws nothing in power-down. Disabled, the word reads 63.
XGHP   VDDG  ENB   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGHN   VSSG  ENT   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5IN  GI5   GTRIM5 VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5IP  GI5   GTRIM5 VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5ID  GI5   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5TN  GT5   GI5    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5TP  GT5   GI5    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5BN  GB5   GT5    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5BP  GB5   GT5    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4IN  GI4   GTRIM4 VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4IP  GI4   GTRIM4 VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4ID  GI4   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4TN  GT4   GI4    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4TP  GT4   GI4    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4BN  GB4   GT4    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4BP  GB4   GT4    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3IN  GI3   GTRIM3 VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3IP  GI3   GTRIM3 VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3ID  GI3   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3TN  GT3   GI3    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3TP  GT3   GI3    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3BN  GB3   GT3    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3BP  GB3   GT3    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2IN  GI2   GTRIM2 VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2IP  GI2   GTRIM2 VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2ID  GI2   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2TN  GT2   GI2    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2TP  GT2   GI2    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2BN  GB2   GT2    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2BP  GB2   GT2    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1IN  GI1   GTRIM1 VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1IP  GI1   GTRIM1 VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1ID  GI1   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1TN  GT1   GI1    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1TP  GT1   GI1    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1BN  GB1   GT1    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1BP  GB1   GT1    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0IN  GI0   GTRIM0 VSSG VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0IP  GI0   GTRIM0 VDDG VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0ID  GI0   ENB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0TN  GT0   GI0    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0TP  GT0   GI0    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0BN  GB0   GT0    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG0BP  GB0   GT0    VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- coarse decoder
XDC0N1 SC0B GB5 DC0n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0N2 DC0n1 GB4 DC0n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0N3 DC0n2 GB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0P1 SC0B GB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0P2 SC0B GB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0P3 SC0B GB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0IN SC0 SC0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC0IP SC0 SC0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC1N1 SC1B GB5 DC1n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1N2 DC1n1 GB4 DC1n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1N3 DC1n2 GT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1P1 SC1B GB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1P2 SC1B GB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1P3 SC1B GT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1IN SC1 SC1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1IP SC1 SC1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC2N1 SC2B GB5 DC2n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2N2 DC2n1 GT4 DC2n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2N3 DC2n2 GB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2P1 SC2B GB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2P2 SC2B GT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2P3 SC2B GB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2IN SC2 SC2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2IP SC2 SC2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC3N1 SC3B GB5 DC3n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3N2 DC3n1 GT4 DC3n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3N3 DC3n2 GT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3P1 SC3B GB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3P2 SC3B GT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3P3 SC3B GT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3IN SC3 SC3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC3IP SC3 SC3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC4N1 SC4B GT5 DC4n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4N2 DC4n1 GB4 DC4n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4N3 DC4n2 GB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4P1 SC4B GT5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4P2 SC4B GB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4P3 SC4B GB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4IN SC4 SC4B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC4IP SC4 SC4B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC5N1 SC5B GT5 DC5n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5N2 DC5n1 GB4 DC5n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5N3 DC5n2 GT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5P1 SC5B GT5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5P2 SC5B GB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5P3 SC5B GT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5IN SC5 SC5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC5IP SC5 SC5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC6N1 SC6B GT5 DC6n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6N2 DC6n1 GT4 DC6n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6N3 DC6n2 GB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6P1 SC6B GT5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6P2 SC6B GT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6P3 SC6B GB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6IN SC6 SC6B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC6IP SC6 SC6B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC7N1 SC7B GT5 DC7n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7N2 DC7n1 GT4 DC7n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7N3 DC7n2 GT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7P1 SC7B GT5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7P2 SC7B GT4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7P3 SC7B GT3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7IN SC7 SC7B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC7IP SC7 SC7B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- fine decoder
XDF0N1 SF0B GB2 DF0n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0N2 DF0n1 GB1 DF0n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0N3 DF0n2 GB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0P1 SF0B GB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0P2 SF0B GB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0P3 SF0B GB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0IN SF0 SF0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF0IP SF0 SF0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF1N1 SF1B GB2 DF1n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1N2 DF1n1 GB1 DF1n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1N3 DF1n2 GT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1P1 SF1B GB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1P2 SF1B GB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1P3 SF1B GT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1IN SF1 SF1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF1IP SF1 SF1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF2N1 SF2B GB2 DF2n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2N2 DF2n1 GT1 DF2n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2N3 DF2n2 GB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2P1 SF2B GB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2P2 SF2B GT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2P3 SF2B GB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2IN SF2 SF2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF2IP SF2 SF2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF3N1 SF3B GB2 DF3n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3N2 DF3n1 GT1 DF3n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3N3 DF3n2 GT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3P1 SF3B GB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3P2 SF3B GT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3P3 SF3B GT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3IN SF3 SF3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF3IP SF3 SF3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF4N1 SF4B GT2 DF4n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4N2 DF4n1 GB1 DF4n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4N3 DF4n2 GB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4P1 SF4B GT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4P2 SF4B GB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4P3 SF4B GB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4IN SF4 SF4B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF4IP SF4 SF4B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF5N1 SF5B GT2 DF5n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5N2 DF5n1 GB1 DF5n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5N3 DF5n2 GT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5P1 SF5B GT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5P2 SF5B GB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5P3 SF5B GT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5IN SF5 SF5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF5IP SF5 SF5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF6N1 SF6B GT2 DF6n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6N2 DF6n1 GT1 DF6n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6N3 DF6n2 GB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6P1 SF6B GT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6P2 SF6B GT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6P3 SF6B GB0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6IN SF6 SF6B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF6IP SF6 SF6B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDF7N1 SF7B GT2 DF7n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7N2 DF7n1 GT1 DF7n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7N3 DF7n2 GT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7P1 SF7B GT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7P2 SF7B GT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7P3 SF7B GT0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7IN SF7 SF7B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDF7IP SF7 SF7B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- P path, REFC to VREF
XRCP0 REFC   CP0    VSS sky130_fd_pr__res_high_po_5p73 l=16.00
XWCP0N CP0    SC0  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP0P CP0    SC0B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP1 REFC   CP1    VSS sky130_fd_pr__res_high_po_5p73 l=38.96
XWCP1N CP1    SC1  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP1P CP1    SC1B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP2 REFC   CP2    VSS sky130_fd_pr__res_high_po_5p73 l=61.92
XWCP2N CP2    SC2  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP2P CP2    SC2B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP3 REFC   CP3    VSS sky130_fd_pr__res_high_po_5p73 l=84.88
XWCP3N CP3    SC3  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP3P CP3    SC3B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP4 REFC   CP4    VSS sky130_fd_pr__res_high_po_5p73 l=107.84
XWCP4N CP4    SC4  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP4P CP4    SC4B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP5 REFC   CP5    VSS sky130_fd_pr__res_high_po_5p73 l=130.80
XWCP5N CP5    SC5  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP5P CP5    SC5B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP6 REFC   CP6    VSS sky130_fd_pr__res_high_po_5p73 l=153.76
XWCP6N CP6    SC6  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP6P CP6    SC6B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCP7 REFC   CP7    VSS sky130_fd_pr__res_high_po_5p73 l=176.72
XWCP7N CP7    SC7  MIDP   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCP7P CP7    SC7B MIDP   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP0 MIDP   FP0    VSS sky130_fd_pr__res_high_po_5p73 l=16.00
XWFP0N FP0    SF0  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP0P FP0    SF0B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP1 MIDP   FP1    VSS sky130_fd_pr__res_high_po_5p73 l=18.87
XWFP1N FP1    SF1  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP1P FP1    SF1B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP2 MIDP   FP2    VSS sky130_fd_pr__res_high_po_5p73 l=21.74
XWFP2N FP2    SF2  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP2P FP2    SF2B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP3 MIDP   FP3    VSS sky130_fd_pr__res_high_po_5p73 l=24.61
XWFP3N FP3    SF3  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP3P FP3    SF3B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP4 MIDP   FP4    VSS sky130_fd_pr__res_high_po_5p73 l=27.48
XWFP4N FP4    SF4  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP4P FP4    SF4B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP5 MIDP   FP5    VSS sky130_fd_pr__res_high_po_5p73 l=30.35
XWFP5N FP5    SF5  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP5P FP5    SF5B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP6 MIDP   FP6    VSS sky130_fd_pr__res_high_po_5p73 l=33.22
XWFP6N FP6    SF6  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP6P FP6    SF6B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFP7 MIDP   FP7    VSS sky130_fd_pr__res_high_po_5p73 l=36.09
XWFP7N FP7    SF7  VREF   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFP7P FP7    SF7B VREF   VREF sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

* ---------------------------------------------------------------- N path, FBC to VOUT
XRCN0 FBC    CN0    VSS sky130_fd_pr__res_high_po_5p73 l=16.00
XWCN0N CN0    SC0  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN0P CN0    SC0B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN1 FBC    CN1    VSS sky130_fd_pr__res_high_po_5p73 l=38.96
XWCN1N CN1    SC1  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN1P CN1    SC1B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN2 FBC    CN2    VSS sky130_fd_pr__res_high_po_5p73 l=61.92
XWCN2N CN2    SC2  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN2P CN2    SC2B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN3 FBC    CN3    VSS sky130_fd_pr__res_high_po_5p73 l=84.88
XWCN3N CN3    SC3  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN3P CN3    SC3B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN4 FBC    CN4    VSS sky130_fd_pr__res_high_po_5p73 l=107.84
XWCN4N CN4    SC4  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN4P CN4    SC4B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN5 FBC    CN5    VSS sky130_fd_pr__res_high_po_5p73 l=130.80
XWCN5N CN5    SC5  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN5P CN5    SC5B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN6 FBC    CN6    VSS sky130_fd_pr__res_high_po_5p73 l=153.76
XWCN6N CN6    SC6  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN6P CN6    SC6B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRCN7 FBC    CN7    VSS sky130_fd_pr__res_high_po_5p73 l=176.72
XWCN7N CN7    SC7  MIDN   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWCN7P CN7    SC7B MIDN   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN0 MIDN   FN0    VSS sky130_fd_pr__res_high_po_5p73 l=16.00
XWFN0N FN0    SF0  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN0P FN0    SF0B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN1 MIDN   FN1    VSS sky130_fd_pr__res_high_po_5p73 l=18.87
XWFN1N FN1    SF1  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN1P FN1    SF1B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN2 MIDN   FN2    VSS sky130_fd_pr__res_high_po_5p73 l=21.74
XWFN2N FN2    SF2  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN2P FN2    SF2B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN3 MIDN   FN3    VSS sky130_fd_pr__res_high_po_5p73 l=24.61
XWFN3N FN3    SF3  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN3P FN3    SF3B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN4 MIDN   FN4    VSS sky130_fd_pr__res_high_po_5p73 l=27.48
XWFN4N FN4    SF4  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN4P FN4    SF4B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN5 MIDN   FN5    VSS sky130_fd_pr__res_high_po_5p73 l=30.35
XWFN5N FN5    SF5  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN5P FN5    SF5B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN6 MIDN   FN6    VSS sky130_fd_pr__res_high_po_5p73 l=33.22
XWFN6N FN6    SF6  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN6P FN6    SF6B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
XRFN7 MIDN   FN7    VSS sky130_fd_pr__res_high_po_5p73 l=36.09
XWFN7N FN7    SF7  VOUT   VSS  sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XWFN7P FN7    SF7B VOUT   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

* ---------------------------------------------------------------- VSP series resistor
XRXP0 VSP    VSPC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50
XRXP1 VSP    VSPC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50
XRXP2 VSP    VSPC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50
XRXP3 VSP    VSPC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50

* ---------------------------------------------------------------- VSN series resistor
XRXN0 VSN    VSNC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50
XRXN1 VSN    VSNC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50
XRXN2 VSN    VSNC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50
XRXN3 VSN    VSNC   VSS sky130_fd_pr__res_high_po_5p73 l=23.50

.ends recalsense_gaintrim
