gaincode.sp   Gain against the gain-trim code
* ----------------------------------------------------------------------------
* gaincode.sp   Gain against the gain-trim code
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* The offset word sits at mid-scale. Each gain code is set on the pins. The
* gain at a code is read against the output at no input at code 32, because
* a whole-IP operating point costs over a second here; the output's offset
* moves with the code by its share of the gain, microvolts.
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

* gain at the end codes and across the largest carry, 90 mV at 1.65 V
alter VSP dc = $&mid
op
let zero = v(out)
echo "raw zero $&zero"
alter VSP dc = $&mid + 0.09
foreach code 0 31 32 63
  alter VCODE dc = $code
  op
  let vd = v(sp) - v(sn)
  echo "raw in$code $&vd"
  echo "raw out$code $&v(out)"
end

* switch share at codes 0 and 63, where the coarse and fine pieces share an
* index, VSN at 0.3 V and VOUT from 0.5 V to 2.5 V
alter VSN dc = 0.3
foreach pick 0 7
  let code = 9 * $pick
  alter VCODE dc = $&code
  dc VSP 0.3 0.4 0.05
  let gn = v(xdut.xgain.cn$pick) - v(xdut.xgain.midn) + v(xdut.xgain.fn$pick) - v(out)
  let tn = v(xdut.xcore.inn) - v(out)
  let gp = v(xdut.xgain.cp$pick) - v(xdut.xgain.midp) + v(xdut.xgain.fp$pick) - v(ref)
  let tp = v(xdut.xcore.inp) - v(ref)
  wrdata gaincode_share$pick gn tn gp tp
end

* linearity at codes 0 and 63, 0 to 100 mV with VSN at 0.3 V and VSP at
* VDD. The switches' feedback current is largest at these two ends of the
* common mode and changes sign near 1.65 V, where their term is least.
foreach code 0 63
  alter VCODE dc = $code
  alter VSN dc = 0.3
  dc VSP 0.3 0.4 0.02
  let vin = v(sp) - v(sn)
  let vo = v(out)
  wrdata gaincode_low$code vin vo
  alter VSP dc = $&supply
  let bottom = supply - 0.1
  dc VSN $&supply $&bottom -0.02
  let vin = v(sp) - v(sn)
  let vo = v(out)
  wrdata gaincode_top$code vin vo
end
.endc
.end
