loop.sp   Closed-loop bandwidth and loop gain
* ----------------------------------------------------------------------------
* loop.sp   Closed-loop bandwidth and loop gain
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_bias.spice
.include ip/recalsense_trimdac.spice
.include ip/recalsense_core.spice

* --------------------------------------------------------------- sources
* The loop is broken between VOUT and the core's FB pin by a Middlebrook
* probe: VPRB injects a series voltage, IPRB a shunt current into FB.
* Five shunt common modes, VSN = 0.3 V to VSP = VDD.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VDIF sp0  sn0 0.05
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

XBIAS vdd 0 en nb pb pc nc ent enb recalsense_bias
XDAC  vdd 0 ent enb ref nb t6 t5 t4 t3 t2 t1 t0 fp fn recalsense_trimdac
XCORE vdd 0 ent enb sp sn ref out fb nb pb pc nc fp fn recalsense_core
XWIRE 0 nb pb pc nc ent enb recalsense_wireload_bias
VPRB fb   out 0
IPRB 0    fb  0

RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
set wr_singlescale
set wr_vecnames

alter VSP dc = 0.35
alter VPRB ac = 1
ac dec 20 1k 100meg
let tvre = real(-v(out)/v(fb))
let tvim = imag(-v(out)/v(fb))
wrdata loop_1_v.dat tvre tvim
alter VPRB ac = 0
alter IPRB ac = 1
ac dec 20 1k 100meg
let tire = real(i(vprb)/(1 - i(vprb)))
let tiim = imag(i(vprb)/(1 - i(vprb)))
wrdata loop_1_i.dat tire tiim
alter IPRB ac = 0
alter VDIF ac = 1
ac dec 20 1k 100meg
let closed = abs(v(out))
wrdata loop_1_c.dat closed
alter VDIF ac = 0

alter VSP dc = 0.9
alter VPRB ac = 1
ac dec 20 1k 100meg
let tvre = real(-v(out)/v(fb))
let tvim = imag(-v(out)/v(fb))
wrdata loop_2_v.dat tvre tvim
alter VPRB ac = 0
alter IPRB ac = 1
ac dec 20 1k 100meg
let tire = real(i(vprb)/(1 - i(vprb)))
let tiim = imag(i(vprb)/(1 - i(vprb)))
wrdata loop_2_i.dat tire tiim
alter IPRB ac = 0
alter VDIF ac = 1
ac dec 20 1k 100meg
let closed = abs(v(out))
wrdata loop_2_c.dat closed
alter VDIF ac = 0

alter VSP dc = 1.65
alter VPRB ac = 1
ac dec 20 1k 100meg
let tvre = real(-v(out)/v(fb))
let tvim = imag(-v(out)/v(fb))
wrdata loop_3_v.dat tvre tvim
alter VPRB ac = 0
alter IPRB ac = 1
ac dec 20 1k 100meg
let tire = real(i(vprb)/(1 - i(vprb)))
let tiim = imag(i(vprb)/(1 - i(vprb)))
wrdata loop_3_i.dat tire tiim
alter IPRB ac = 0
alter VDIF ac = 1
ac dec 20 1k 100meg
let closed = abs(v(out))
wrdata loop_3_c.dat closed
alter VDIF ac = 0

alter VSP dc = 2.4
alter VPRB ac = 1
ac dec 20 1k 100meg
let tvre = real(-v(out)/v(fb))
let tvim = imag(-v(out)/v(fb))
wrdata loop_4_v.dat tvre tvim
alter VPRB ac = 0
alter IPRB ac = 1
ac dec 20 1k 100meg
let tire = real(i(vprb)/(1 - i(vprb)))
let tiim = imag(i(vprb)/(1 - i(vprb)))
wrdata loop_4_i.dat tire tiim
alter IPRB ac = 0
alter VDIF ac = 1
ac dec 20 1k 100meg
let closed = abs(v(out))
wrdata loop_4_c.dat closed
alter VDIF ac = 0

alter VSP dc = $&supply
alter VPRB ac = 1
ac dec 20 1k 100meg
let tvre = real(-v(out)/v(fb))
let tvim = imag(-v(out)/v(fb))
wrdata loop_5_v.dat tvre tvim
alter VPRB ac = 0
alter IPRB ac = 1
ac dec 20 1k 100meg
let tire = real(i(vprb)/(1 - i(vprb)))
let tiim = imag(i(vprb)/(1 - i(vprb)))
wrdata loop_5_i.dat tire tiim
alter IPRB ac = 0
alter VDIF ac = 1
ac dec 20 1k 100meg
let closed = abs(v(out))
wrdata loop_5_c.dat closed
alter VDIF ac = 0
.endc
.end
