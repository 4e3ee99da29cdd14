transfer.sp   DC transfer over shunt common mode
* ----------------------------------------------------------------------------
* transfer.sp   DC transfer over shunt common mode
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* The shunt is at the top of VSP. At the bottom of the range VSN is held at
* 0.3 V, the lowest legal pin voltage.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VSN  sn0  0 1.645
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
let low = 0.3
let mid = 1.65

* bottom, VSN at 0.3 V
alter VSP dc = $&low + 0.005
alter VSN dc = $&low
op
let vd = v(sp) - v(sn)
echo "raw low_in1 $&vd"
echo "raw low_out1 $&v(out)"
alter VSP dc = $&low + 0.1
op
let vd = v(sp) - v(sn)
echo "raw low_in2 $&vd"
echo "raw low_out2 $&v(out)"

* middle, VSP at 1.65 V
alter VSP dc = $&mid
alter VSN dc = $&mid - 0.005
op
let vd = v(sp) - v(sn)
echo "raw mid_in1 $&vd"
echo "raw mid_out1 $&v(out)"
alter VSN dc = $&mid - 0.1
op
let vd = v(sp) - v(sn)
echo "raw mid_in2 $&vd"
echo "raw mid_out2 $&v(out)"

* top, VSP at VDD
alter VSP dc = $&supply
alter VSN dc = $&supply - 0.005
op
let vd = v(sp) - v(sn)
echo "raw top_in1 $&vd"
echo "raw top_out1 $&v(out)"
alter VSN dc = $&supply - 0.1
op
let vd = v(sp) - v(sn)
echo "raw top_in2 $&vd"
echo "raw top_out2 $&v(out)"
.endc
.end
