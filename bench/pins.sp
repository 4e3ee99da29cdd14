pins.sp   Enable and trim pins at their specified input levels
* ----------------------------------------------------------------------------
* pins.sp   Enable and trim pins at their specified input levels
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- levels
.param vih = {0.7*vdd}
.param vil = {0.3*vdd}

* --------------------------------------------------------------- sources
* Inputs shorted at 1.65 V. EN rises at 1 us, then four phases of 20 us:
* code 85 at VIH and VIL, code 85 at the rails, code 42 at the rails and
* code 42 at VIH and VIL. Between them the two codes take every pin high
* and low. EN then falls to VIL at 100 us for the power-down current.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VSN  sn0  0 1.65
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 PWL(0 0 1u 0 1.01u {vih} 40u {vih} 40.01u {vdd} 80u {vdd} 80.01u {vih} 100u {vih} 100.01u {vil})
REN  en0  en 1k
* VTA drives TRIM6, TRIM4, TRIM2 and TRIM0, which are high at code 85, and
* GTRIM5, GTRIM3 and GTRIM1 (GTRIM code 42). VTB drives the other six.
VTA  ta0  0 PWL(0 {vih} 40u {vih} 40.01u {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vil})
VTB  tb0  0 PWL(0 {vil} 40u {vil} 40.01u 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u {vih})
RT6  ta0  t6 1k
RT5  tb0  t5 1k
RT4  ta0  t4 1k
RT3  tb0  t3 1k
RT2  ta0  t2 1k
RT1  tb0  t1 1k
RT0  ta0  t0 1k
RG5  ta0  g5 1k
RG4  tb0  g4 1k
RG3  ta0  g3 1k
RG2  tb0  g2 1k
RG1  ta0  g1 1k
RG0  tb0  g0 1k

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

RL out 0 10k
CL out 0 20p

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 20n 120u 0 20n
let supply = -i(vdd)
wrdata pins.dat supply v(out)
.endc
.end
