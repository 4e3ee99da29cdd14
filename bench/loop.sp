loop.sp   Closed-loop bandwidth and loop gain
* ----------------------------------------------------------------------------
* loop.sp   Closed-loop bandwidth and loop gain
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_bias.spice
.include ip/recalsense_trimdac.spice
.include ip/recalsense_gaintrim.spice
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
VGH  gh0  0 {vdd}
VGL  gl0  0 0
RG5  gh0  g5 1k
RG4  gl0  g4 1k
RG3  gl0  g3 1k
RG2  gl0  g2 1k
RG1  gl0  g1 1k
RG0  gl0  g0 1k

XBIAS vdd 0 en nb pb pc nc ent enb recalsense_bias
XDAC  vdd 0 ent enb ref nb t6 t5 t4 t3 t2 t1 t0 fp fn recalsense_trimdac
XGAIN vdd 0 ent enb g5 g4 g3 g2 g1 g0 sp sn spc snc ref refc fbo fb recalsense_gaintrim
XCORE vdd 0 ent enb spc snc refc out fb nb pb pc nc fp fn recalsense_core
XWIRE 0 nb pb pc nc ent enb recalsense_wireload_bias
XWGT  0 spc snc refc fb recalsense_wireload_gaintrim
VPRB fbo  out 0
IPRB 0    fbo 0

RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
let point = 0
set wr_singlescale
set wr_vecnames

* GTRIM codes 32, 0 and 63, each at five shunt common modes. Files 1 to 5
* hold code 32.
foreach code 32 0 63
  let high = supply * ($code gt 0)
  let rest = supply * ($code gt 32)
  alter VGH dc = $&high
  alter VGL dc = $&rest
  foreach common 0.35 0.9 1.65 2.4 $&supply
    alter VSP dc = $common
    let point = point + 1
    alter VPRB ac = 1
    ac dec 20 1k 100meg
    let tvre = real(-v(out)/v(fbo))
    let tvim = imag(-v(out)/v(fbo))
    set file = loop_{$&point}_v.dat
    wrdata $file tvre tvim
    alter VPRB ac = 0
    alter IPRB ac = 1
    ac dec 20 1k 100meg
    let tire = real(i(vprb)/(1 - i(vprb)))
    let tiim = imag(i(vprb)/(1 - i(vprb)))
    set file = loop_{$&point}_i.dat
    wrdata $file tire tiim
    alter IPRB ac = 0
    alter VDIF ac = 1
    ac dec 20 1k 100meg
    let closed = abs(v(out))
    set file = loop_{$&point}_c.dat
    wrdata $file closed
    alter VDIF ac = 0
  end
end
.endc
.end
