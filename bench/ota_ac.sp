ota_ac.sp   Open-loop gain of the amplifier over common mode
* ----------------------------------------------------------------------------
* ota_ac.sp   Open-loop gain of the amplifier over common mode
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice

* --------------------------------------------------------------- sources
* The network closes the loop at DC through LFB, which holds VOUT at 1.5 V
* (50 mV across the shunt), and CFB grounds R2a's end for AC, so the sweep
* sees the open loop with its real load. VSP sets the core common mode to
* (20 VSP + VREF) / 21.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VSN  sn0  0 1.6
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 {vdd}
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

XBIAS vdd 0 en nb pb pc nc ent enb recalsense_bias
XDAC  vdd 0 ent enb ref nb t6 t5 t4 t3 t2 t1 t0 fp fn recalsense_trimdac
XGAIN vdd 0 ent enb g5 g4 g3 g2 g1 g0 sp sn spc snc ref refc fbo fb recalsense_gaintrim
XCORE vdd 0 ent enb spc snc refc out fb nb pb pc nc fp fn recalsense_core
XWIRE 0 nb pb pc nc ent enb recalsense_wireload_bias
XWGT  0 spc snc refc fb recalsense_wireload_gaintrim
LFB  out  fbo 1e9
CFB  fbo  0  1

RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
set wr_singlescale
set wr_vecnames
alter VSP ac = 1

let core = 0.30
alter VSP dc = (21*$&core - 0.5)/20
alter VSN dc = (21*$&core - 0.5)/20 - 0.05
ac dec 20 10 200meg
let mag = abs(v(out)/(v(xcore.inp) - v(xcore.inn)))
wrdata ota_1.dat mag

let core = 0.9
alter VSP dc = (21*$&core - 0.5)/20
alter VSN dc = (21*$&core - 0.5)/20 - 0.05
ac dec 20 10 200meg
let mag = abs(v(out)/(v(xcore.inp) - v(xcore.inn)))
wrdata ota_2.dat mag

let core = 1.65
alter VSP dc = (21*$&core - 0.5)/20
alter VSN dc = (21*$&core - 0.5)/20 - 0.05
ac dec 20 10 200meg
let mag = abs(v(out)/(v(xcore.inp) - v(xcore.inn)))
wrdata ota_3.dat mag

let core = 2.4
alter VSP dc = (21*$&core - 0.5)/20
alter VSN dc = (21*$&core - 0.5)/20 - 0.05
ac dec 20 10 200meg
let mag = abs(v(out)/(v(xcore.inp) - v(xcore.inn)))
wrdata ota_4.dat mag

let core = supply - 0.1
alter VSP dc = (21*$&core - 0.5)/20
alter VSN dc = (21*$&core - 0.5)/20 - 0.05
ac dec 20 10 200meg
let mag = abs(v(out)/(v(xcore.inp) - v(xcore.inn)))
wrdata ota_5.dat mag
.endc
.end
