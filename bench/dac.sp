dac.sp   Input-referred offset against trim code
* ----------------------------------------------------------------------------
* dac.sp   Input-referred offset against trim code
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* Inputs shorted at 1.65 V. Each code is set on the pins and the offset is
* read as (VOUT - VREF) / 20 at the pins.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VSN  sn0  0 1.65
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

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
let high = supply
let low = 0

* code 0
alter VT6 dc = $&low
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_0 $&offset"

* single bits
alter VT0 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_1 $&offset"
alter VT0 dc = $&low
alter VT1 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_2 $&offset"
alter VT1 dc = $&low
alter VT2 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_4 $&offset"
alter VT2 dc = $&low
alter VT3 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_8 $&offset"
alter VT3 dc = $&low
alter VT4 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_16 $&offset"
alter VT4 dc = $&low
alter VT5 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_32 $&offset"
alter VT5 dc = $&low
alter VT6 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_64 $&offset"

* code 63, the carry's other side
alter VT6 dc = $&low
alter VT5 dc = $&high
alter VT4 dc = $&high
alter VT3 dc = $&high
alter VT2 dc = $&high
alter VT1 dc = $&high
alter VT0 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_63 $&offset"

* code 127
alter VT6 dc = $&high
op
let offset = (v(out) - v(ref0))/20
echo "raw offset_127 $&offset"
.endc
.end
