gaincode.sp   Gain against the gain-trim code
* ----------------------------------------------------------------------------
* gaincode.sp   Gain against the gain-trim code
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* The offset word sits at mid-scale. Each gain code is set on the pins, and
* the gain is read from 10 mV and 90 mV across the shunt at 1.65 V, as the
* tester reads it.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.66
VSN  sn0  0 1.65
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 {vdd}
REN  en0  en 1k
VT6  t60  0 {vdd}
VT0  t00  0 0
RT6  t60  t6 1k
RT5  t00  t5 1k
RT4  t00  t4 1k
RT3  t00  t3 1k
RT2  t00  t2 1k
RT1  t00  t1 1k
RT0  t00  t0 1k
* The tester's pattern source: VCODE holds the code, and each pin is driven
* to the supply or to 0 V by its bit, through 1 kOhm.
VCODE code 0 32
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

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
let mid = 1.65
set wr_singlescale
set wr_vecnames

* gain at every code, 10 mV and 90 mV at 1.65 V
alter VSP dc = 1.66
dc VCODE 0 63 1
let vin = v(sp) - v(sn)
let vo = v(out)
wrdata gaincode_a.dat vin vo
alter VSP dc = 1.74
dc VCODE 0 63 1
let vin = v(sp) - v(sn)
let vo = v(out)
wrdata gaincode_b.dat vin vo

* switch share at codes 0 and 63, where the coarse and fine pieces share an
* index, VSN at 0.3 V and VOUT from 0.5 V to 2.5 V
alter VSN dc = 0.3
foreach pick 0 7
  let code = 9 * $pick
  alter VCODE dc = $&code
  dc VSP 0.3 0.4 0.02
  let gn = v(xdut.xgain.cn$pick) - v(xdut.xgain.midn) + v(xdut.xgain.fn$pick) - v(out)
  let tn = v(xdut.xcore.inn) - v(out)
  let gp = v(xdut.xgain.cp$pick) - v(xdut.xgain.midp) + v(xdut.xgain.fp$pick) - v(ref)
  let tp = v(xdut.xcore.inp) - v(ref)
  wrdata share_$pick.dat gn tn gp tp
end

* linearity at codes 0, 32 and 63, 0 to 100 mV at three common modes
foreach code 0 32 63
  alter VCODE dc = $code
  alter VSN dc = 0.3
  dc VSP 0.3 0.4 0.01
  let vin = v(sp) - v(sn)
  let vo = v(out)
  wrdata linearity_$code_low.dat vin vo
  alter VSP dc = $&mid
  dc VSN 1.65 1.55 -0.01
  let vin = v(sp) - v(sn)
  let vo = v(out)
  wrdata linearity_$code_mid.dat vin vo
  alter VSP dc = $&supply
  let bottom = supply - 0.1
  dc VSN $&supply $&bottom -0.01
  let vin = v(sp) - v(sn)
  let vo = v(out)
  wrdata linearity_$code_top.dat vin vo
end
.endc
.end
