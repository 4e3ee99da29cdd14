above.sp   Sense pins above the supply
* ----------------------------------------------------------------------------
* above.sp   Sense pins above the supply
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* 50 mV across the shunt, VSP from VDD to VDD + 0.2 V, code 64
VDD  vdd  0 {vdd}
VSP  sp0  0 {vdd}
VDIF sp0  sn0 0.05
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
RG5  t60  g5 1k
RG4  t00  g4 1k
RG3  t00  g3 1k
RG2  t00  g2 1k
RG1  t00  g1 1k
RG0  t00  g0 1k

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

* --------------------------------------------------------------- load
RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
option reltol=1e-4

foreach above 0 100 150 200
  let level = supply + $above / 1000
  alter VSP dc = $&level
  op
  let shunt = v(sp) - v(sn)
  let pin = v(ref)
  let output = v(out)
  echo "raw shunt_{$above} $&shunt"
  echo "raw ref_{$above} $&pin"
  echo "raw out_{$above} $&output"
  setplot const
end
.endc
.end
