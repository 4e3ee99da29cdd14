startup.sp   Start-up after supply ramps and enable
* ----------------------------------------------------------------------------
* startup.sp   Start-up after supply ramps and enable
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* EN is tied to the supply through 1 kOhm, as in the application. 50 mV
* across the shunt at 1.65 V puts VOUT at 1.5 V once the bias is up.
.param ramp=1u
VDD  vdd  0 PWL(0 0 1u 0 {1u+ramp} {vdd})
VSP  sp0  0 1.65
VSN  sn0  0 1.6
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 PWL(0 0 1u 0 {1u+ramp} {vdd})
REN  en0  en 1k
VT6  t60  0 PWL(0 0 1u 0 {1u+ramp} {vdd})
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

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 recalsense

RL out 0 10k
CL out 0 20p

.control
set wr_singlescale
set wr_vecnames

* output, supply and the start-up devices of the bias and the tail loop
save v(out) i(vdd) @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
let supply = @VDD[pwl]
let top = supply[5]
let target = 20*0.05 + 0.5
echo "raw target $&target"

* fast ramp, then EN low at 100 us and high again at 150 us
alter @VEN[pwl] = [ 0 0 1u 0 2u $&top 100u $&top 100.01u 0 150u 0 150.01u $&top ]
tran 20n 250u 0 20n
let su_bias = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata startup_fast.dat v(out) su_bias su_tail
meas tran idd_pd avg i(vdd) from=130u to=148u
echo "raw idd_pd $&idd_pd"

* slow ramp
alter @VDD[pwl] = [ 0 0 1u 0 1001u $&top ]
alter @VEN[pwl] = [ 0 0 1u 0 1001u $&top ]
alter @VT6[pwl] = [ 0 0 1u 0 1001u $&top ]
tran 200n 1100u 0 200n
let su_bias = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata startup_slow.dat v(out) su_bias su_tail
.endc
.end
