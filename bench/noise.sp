noise.sp   Input-referred noise of the front end
* ----------------------------------------------------------------------------
* noise.sp   Input-referred noise of the front end
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* 50 mV across the shunt, so VOUT sits at 1.5 V; VSN moves with VSP.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VDIF sp0  sn0 0.05 ac 1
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

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
let point = 0
set wr_singlescale
set wr_vecnames

* TRIM codes 64, 0 and 127 at GTRIM 32, then GTRIM 0 and 63 at TRIM 64,
* each at VSP = 0.35 V, 1.65 V and VDD. Files 1 to 3 hold the mid-scale
* part, which the datasheet plots read.
* Each pair is written as TRIM * 1000 + GTRIM.
foreach pair 64032 0032 127032 64000 64063
  let offset = floor($pair / 1000)
  let gain = $pair - 1000 * offset
  let msb = supply * (offset gt 0)
  let rest = supply * (offset gt 64)
  alter VT6 dc = $&msb
  alter VT5 dc = $&rest
  alter VT4 dc = $&rest
  alter VT3 dc = $&rest
  alter VT2 dc = $&rest
  alter VT1 dc = $&rest
  alter VT0 dc = $&rest
  let high = supply * (gain gt 0)
  let low = supply * (gain gt 32)
  alter VGH dc = $&high
  alter VGL dc = $&low
  foreach common 0.35 1.65 $&supply
    alter VSP dc = $common
    let point = point + 1
    set file = noise_{$&point}.dat
    noise v(out) VDIF dec 20 100 1meg
    setplot previous
    wrdata $file inoise_spectrum
    setplot const
  end
end
.endc
.end
