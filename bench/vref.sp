vref.sp   VREF pin current, its source resistance and trim scaling
* ----------------------------------------------------------------------------
* vref.sp   VREF pin current, its source resistance and trim scaling
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* VCM sets VSP and VSH holds VSN 50 mV below it. VIP, VIN and the VREF
* source read the pin currents. VCM ramps from 0.35 V to VDD over 10 ms
* after a 20 us hold. A DC sweep would do the same at about a second a
* point, because every point falls back to gmin stepping, and the slow
* ramp leaves VOUT within a few microvolts of those DC points.
.param top = {vdd}
VDD  vdd  0 {vdd}
VCM  cm   0 dc 1.65 PWL(0 0.35 20u 0.35 10.02m {top})
VSH  cm   cmn 0.05
VIP  cm   spa 0
VIN  cmn  sna 0
RSP  spa  sp 1
RSN  sna  sn 1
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

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

* --------------------------------------------------------------- load
RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
let point = 0
set wr_singlescale
set wr_vecnames

* Common-mode ramps at each VREF source resistance, code 64
option reltol=1e-4
save v(sp) v(sn) v(out) v(ref) i(VIP) i(VIN) i(VREF)
foreach source 10 1000 2700 10000
  alter RREF = $source
  let point = point + 1
  echo "raw rref_{$&point} $source"
  set file = vref_{$&point}.dat
  tran 20u 10.02m 0 20u
  let isp = i(VIP)
  let isn = i(VIN)
  let iref = -i(VREF)
  wrdata $file v(sp) v(sn) v(out) isp isn iref
  setplot const
end
alter RREF = 10

* Shorted inputs at 1.65 V, codes 0, 64 and 127 at three VREF levels
alter VSH dc = 0
foreach level 0.45 0.5 0.55
  alter VREF dc = $level
  foreach code 0 64 127
    let msb = supply * ($code gt 0)
    let rest = supply * ($code gt 64)
    alter VT6 dc = $&msb
    alter VT5 dc = $&rest
    alter VT4 dc = $&rest
    alter VT3 dc = $&rest
    alter VT2 dc = $&rest
    alter VT1 dc = $&rest
    alter VT0 dc = $&rest
    op
    let error = v(out) - v(ref)
    let pin = v(ref)
    echo "raw error_{$code}_{$level} $&error"
    echo "raw ref_{$code}_{$level} $&pin"
    setplot const
  end
end
.endc
.end
