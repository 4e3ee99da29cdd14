* ----------------------------------------------------------------------------
* recalsense_bias.spice   Weak-inversion beta multiplier with start-up
* ----------------------------------------------------------------------------

* The 8:1 pair runs in weak inversion, so the core current is
* n UT ln(8) / RB, about 5 uA. NB and PB are unit gates (NMOS w=100 l=4 and
* PMOS w=40 l=4 each carry 5 uA), PC and NC are the cascode gates.

.subckt recalsense_bias VDD VSS EN NB PB PC NC ENT ENB

* --------------------------------------------------------------- enable
* EN drives only the long-channel input inverter, which switches near
* 0.46 VDD and draws under 0.3 uA at 0.3 VDD or 0.7 VDD. Every other block
* takes the full-swing ENT and ENB.
XI1P en1 EN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20  ad=1.16 as=1.16 pd=5.16 ps=5.16
XI1N en1 EN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20  ad=0.58 as=0.58 pd=3.16 ps=3.16
XI2P ENT en1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XI2N ENT en1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XI3P ENB ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XI3N ENB ENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16

* --------------------------------------------------------------- beta multiplier
* W/L = 100 keeps both NMOS in weak inversion at 5 uA
XMB1 nbc nbc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=2 ad=60 as=116 pd=203 ps=404
XMB2 PB  nbc rs  VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=2 nf=8 ad=240 as=280 pd=812 ps=900
XMB3 PB  nbc rs  VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=2 nf=8 ad=240 as=280 pd=812 ps=900
XRB  rs  VSS VSS sky130_fd_pr__res_high_po_1p41 l=68.14

* PMOS mirror, PB unit devices
XMP1 nbc PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMP2 PB  PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16

* --------------------------------------------------------------- bias legs
* NB reference diode, the unit that the DAC converter and the class-AB
* stack copy
XMP3 NB  PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMN3 NB  NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=58 as=58 pd=201.16 ps=201.16

* PC: a PMOS diode of higher current density than the cascodes, so the
* folding sources get about 1.4 times their saturation voltage
XMN4 PC  NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=58 as=58 pd=201.16 ps=201.16
XMP4 PC  PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=13 l=8 ad=7.54 as=7.54 pd=27.16 ps=27.16

* NC: a narrow NMOS diode one VDS,sat above the cascode's VGS
XMP5 NC  PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=23.2 as=23.2 pd=81.16 ps=81.16
XMN5 NC  NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=4 ad=0.81 as=0.81 pd=3.96 ps=3.96

* --------------------------------------------------------------- start-up
* While NB is low, su rises through the long pull-up and XMS3 pulls PB down,
* which starts the loop. Once NB is up, XMS2 holds su low and XMS3 is off.
* The pull-up is gated by ENB so that power-down draws nothing through it.
XMS0 sp  ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMS1 sq  NB  sp  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.24 as=0.24 pd=2 ps=2
XMS4 su  NB  sq  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.24 as=0.24 pd=2 ps=2
XMS2 su  NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5.8 as=5.8 pd=21.16 ps=21.16
XMS3 PB  su  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.58 as=0.58 pd=3.16 ps=3.16

* --------------------------------------------------------------- power-down
XPNB NB  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPNC nbc ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPCN NC  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPSU su  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPPB PB  ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPPC PC  ENT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16

.ends recalsense_bias
