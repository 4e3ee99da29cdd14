pair_char native input device against source voltage
* ----------------------------------------------------------------------------
* pair_char.sp   Native input device against source voltage
* ----------------------------------------------------------------------------

* The lines for .lib, .temp and vdd hold the tt corner. bench/pair_char.py
* rewrites exactly these three lines for the other corners.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 3.3

* ---------------------------------------------------------------- bias
* The gate stands for the core common mode and the drain for the folding
* node. The tail is an ideal bench source, so VS is the headroom it is left.
VSUP  vdd  0  {vdd}
VD    d    0  {vdd - 0.35}
VG    g    0  0.3

* ---------------------------------------------------------------- devices
* one of the four parallel instances, at its share of 17.5 uA
XA  d  g  sa  0  sky130_fd_pr__nfet_05v0_nvt  w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
IA  sa 0  4.375u

* one instance carrying the whole side, for comparison
XB  d  g  sb  0  sky130_fd_pr__nfet_05v0_nvt  w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
IB  sb 0  17.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save v(g) v(sa) v(sb)
+ @m.xa.msky130_fd_pr__nfet_05v0_nvt[vth] @m.xa.msky130_fd_pr__nfet_05v0_nvt[gm]
+ @m.xa.msky130_fd_pr__nfet_05v0_nvt[gmbs] @m.xa.msky130_fd_pr__nfet_05v0_nvt[vdsat]
+ @m.xb.msky130_fd_pr__nfet_05v0_nvt[vth] @m.xb.msky130_fd_pr__nfet_05v0_nvt[gm]
+ @m.xb.msky130_fd_pr__nfet_05v0_nvt[gmbs] @m.xb.msky130_fd_pr__nfet_05v0_nvt[vdsat]

* core common mode from 0.30 V to VDD - 0.10 V
let vstop = @vsup[dc] - 0.1
dc VG 0.3 $&vstop 0.01

let vth_a    = @m.xa.msky130_fd_pr__nfet_05v0_nvt[vth]
let gm_a     = @m.xa.msky130_fd_pr__nfet_05v0_nvt[gm]
let gmbs_a   = @m.xa.msky130_fd_pr__nfet_05v0_nvt[gmbs]
let vdsat_a  = @m.xa.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let vth_b    = @m.xb.msky130_fd_pr__nfet_05v0_nvt[vth]
let gm_b     = @m.xb.msky130_fd_pr__nfet_05v0_nvt[gm]
let gmbs_b   = @m.xb.msky130_fd_pr__nfet_05v0_nvt[gmbs]
let vdsat_b  = @m.xb.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let vs_a     = v(sa)
let vs_b     = v(sb)
let vg       = v(g)

wrdata pair_char.dat vg vs_a vth_a gm_a gmbs_a vdsat_a vs_b vth_b gm_b gmbs_b vdsat_b
quit
.endc

.end
