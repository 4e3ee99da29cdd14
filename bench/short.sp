short.sp   Output current into a shorted VOUT
* ----------------------------------------------------------------------------
* short.sp   Output current into a shorted VOUT
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* Trimmed to code 64. VOUT is shorted through 1 Ohm to VSS (RLOW) or to VDD
* (RHIGH). The unused one is parked at 1 TOhm.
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

RL    out 0   10k
CL    out 0   20p
RLOW  out 0   1
RHIGH vdd out 1e12

* --------------------------------------------------------------- runs
* Each case is a transient from EN low, whose operating point is trivial,
* because a failed operating point of the running part would silently turn
* into a transient and the limit loop could settle anywhere. A transient also
* shows a limit loop that rings. iout is the current out of the VOUT pin,
* positive when the part sources.
.control
set wr_singlescale
set wr_vecnames
let supply = @VDD[dc]
let low = 0.3
let mid = 1.65
save out

* short to VSS, 100 mV across the shunt
alter VSP dc = $&low + 0.1
alter VSN dc = $&low
tran 20n 30u 0 20n
let iout = v(out) / 1 + v(out) / 10k
wrdata short_source_low.dat iout

alter VSP dc = $&mid
alter VSN dc = $&mid - 0.1
tran 20n 30u 0 20n
let iout = v(out) / 1 + v(out) / 10k
wrdata short_source_mid.dat iout

alter VSP dc = $&supply
alter VSN dc = $&supply - 0.1
tran 20n 30u 0 20n
let iout = v(out) / 1 + v(out) / 10k
wrdata short_source_top.dat iout

* short to VDD, no voltage across the shunt
alter RLOW = 1e12
alter RHIGH = 1
alter VSP dc = $&low
alter VSN dc = $&low
tran 20n 30u 0 20n
let iout = (v(out) - $&supply) / 1 + v(out) / 10k
wrdata short_sink_low.dat iout

alter VSP dc = $&mid
alter VSN dc = $&mid
tran 20n 30u 0 20n
let iout = (v(out) - $&supply) / 1 + v(out) / 10k
wrdata short_sink_mid.dat iout

alter VSP dc = $&supply
alter VSN dc = $&supply
tran 20n 30u 0 20n
let iout = (v(out) - $&supply) / 1 + v(out) / 10k
wrdata short_sink_top.dat iout
.endc
.end
