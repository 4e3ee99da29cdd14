gainstep.sp   Gain-trim paths against code, block alone
* ----------------------------------------------------------------------------
* gainstep.sp   Gain-trim paths against code, block alone
* ----------------------------------------------------------------------------

.include ip/wireload.spice

* --------------------------------------------------------------- sources
* Each path carries the feedback current of its half, 7 uA, the most it
* carries, through an R2 of twenty network units at the same corner. The
* VREF side ends on 0.5 V and the VOUT side on 1.5 V, mid-range. The enable
* lines come from the bias cell in the part and are driven here.
VDD  vdd  0 {vdd}
VENT ent  0 {vdd}
VENB enb  0 0
VREF ref  0 0.5
VOUT out  0 1.5
IP   0    r2p 7u
IN   0    r2n 7u
VSP  sp   0 1.65
VSN  sn   0 1.65
RSPC spc  0 1meg
RSNC snc  0 1meg

* The tester's pattern source: VCODE holds the code, and each pin is driven
* to the supply or to 0 V by its bit, through 1 kOhm.
VCODE code 0 0
BG5  g50  0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BG4  g40  0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BG3  g30  0 V = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
BG2  g20  0 V = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
BG1  g10  0 V = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
BG0  g00  0 V = {vdd} * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))
RG5  g50  g5 1k
RG4  g40  g4 1k
RG3  g30  g3 1k
RG2  g20  g2 1k
RG1  g10  g1 1k
RG0  g00  g0 1k

* R2b and R2a of the network, twenty units each
XR2P r2p refc 0 recalsense_r2
XR2N r2n fbc  0 recalsense_r2

XGAIN vdd 0 ent enb g5 g4 g3 g2 g1 g0 sp sn spc snc ref refc out fbc recalsense_gaintrim
XWGT  0 spc snc refc fbc recalsense_wireload_gaintrim

.subckt recalsense_r2 top bottom vss
XU01 top n01 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU02 n01 n02 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU03 n02 n03 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU04 n03 n04 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU05 n04 n05 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU06 n05 n06 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU07 n06 n07 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU08 n07 n08 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU09 n08 n09 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU10 n09 n10 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU11 n10 n11 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU12 n11 n12 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU13 n12 n13 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU14 n13 n14 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU15 n14 n15 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU16 n15 n16 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU17 n16 n17 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU18 n17 n18 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU19 n18 n19 vss sky130_fd_pr__res_high_po_1p41 l=85.63
XU20 n19 bottom vss sky130_fd_pr__res_high_po_1p41 l=85.63
.ends recalsense_r2

.control
set wr_singlescale
set wr_vecnames
dc VCODE 0 63 1
let rp = (v(r2p) - v(ref)) / 7u
let rn = (v(r2n) - v(out)) / 7u
let pathp = (v(refc) - v(ref)) / 7u
let pathn = (v(fbc) - v(out)) / 7u
wrdata gainstep.dat rp rn pathp pathn
.endc
.end
