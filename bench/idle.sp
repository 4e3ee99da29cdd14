idle.sp   Quiescent supply current at VOUT = VREF
* ----------------------------------------------------------------------------
* idle.sp   Quiescent supply current at VOUT = VREF
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* Inputs shorted at 1.65 V and code 64, so VOUT sits near VREF. EN rises at
* 1 us and the current is averaged once the output has settled.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VSN  sn0  0 1.65
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 PWL(0 0 1u 0 1.01u {vdd})
REN  en0  en 1k
VT6  t60  0 {vdd}
VT5  t50  0 0
VT4  t40  0 0
VT3  t30  0 0
VT2  t20  0 0
VT1  t10  0 0
VT0  t00  0 0
RT6  t60  t6 1k
RT5  t50  t5 1k
RT4  t40  t4 1k
RT3  t30  t3 1k
RT2  t20  t2 1k
RT1  t10  t1 1k
RT0  t00  t0 1k
RG5  t60  g5 1k
RG4  t50  g4 1k
RG3  t40  g3 1k
RG2  t30  g2 1k
RG1  t20  g1 1k
RG0  t10  g0 1k

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

RL out 0 10k
CL out 0 20p

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 20n
let supply = -i(vdd)
wrdata idle.dat supply v(out)
.endc
.end
