function.sp   Whole front end from enable, two input steps
* ----------------------------------------------------------------------------
* function.sp   Whole front end from enable, two input steps
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* Shunt at 1.65 V. The sense input steps from 10 mV to 60 mV at 60 us and to
* 90 mV at 100 us; EN rises at 2 us with code 64 on the trim pins.
VDD  vdd  0 {vdd}
VSN  sn0  0 1.65
VSP  sp0  0 PWL(0 1.66 60u 1.66 60.05u 1.71 100u 1.71 100.05u 1.74)
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 PWL(0 0 2u 0 2.01u {vdd})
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
set num_threads=1
tran 20n 140u
meas tran v1 avg v(out) from=50u to=58u
meas tran v2 avg v(out) from=130u to=138u
let vd = v(sp) - v(sn)
meas tran d1 avg vd from=50u to=58u
meas tran d2 avg vd from=130u to=138u
echo "raw out1 $&v1"
echo "raw out2 $&v2"
echo "raw in1 $&d1"
echo "raw in2 $&d2"
.endc
.end
