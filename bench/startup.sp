startup.sp   Start-up, wake-up and recovery at three common modes
* ----------------------------------------------------------------------------
* startup.sp   Start-up, wake-up and recovery at three common modes
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* EN and TRIM6 are tied to the supply through 1 kOhm, as in the application,
* so the word is code 64. 50 mV across the shunt puts VOUT at 1.5 V once the
* part is up. The control section sets every PWL below for each run.
VDD  vdd  0 PWL(0 0 1u 0 2u {vdd})
VSP  sp0  0 PWL(0 0.35 1 0.35)
VSN  sn0  0 PWL(0 0.30 1 0.30)
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 PWL(0 0.5 1 0.5)
RREF ref0 ref 10
VEN  en0  0 PWL(0 0 1u 0 2u {vdd})
REN  en0  en 1k
VT6  t60  0 PWL(0 0 1u 0 2u {vdd})
VT5  t50  0 PWL(0 0 1 0)
VT4  t40  0 PWL(0 0 1 0)
VT3  t30  0 PWL(0 0 1 0)
VT2  t20  0 PWL(0 0 1 0)
VT1  t10  0 PWL(0 0 1 0)
VT0  t00  0 PWL(0 0 1 0)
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
set wr_singlescale
set wr_vecnames

* output, supply and the start-up devices of the bias and the tail loop
save v(out) i(vdd) @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
let supply = @VDD[pwl]
let top = supply[5]
let target = 20*0.05 + 0.5
echo "raw target $&target"

* Supply step of 0.3 V: up from the corner's supply, or down where that
* would leave the range. Stepping down, the pins of the top common mode move
* to the lower supply 60 us ahead and stay there, so that they never rise
* above it and their own step is over before the supply moves.
let step = 0.3
if top > 3.45
  let step = -0.3
end
let stepped = top + step
let high = top
if step < 0
  let high = stepped
end
let level_low = 0.3*top
let level_high = 0.7*top

* Common modes: VSN at 0.3 V, VSP at 1.65 V and VSP at the supply
foreach point 1 2 3
  if $point = 1
    let plus = 0.35
  end
  if $point = 2
    let plus = 1.65
  end
  if $point = 3
    let plus = top
  end
  let minus = plus - 0.05
  let plus_low = plus
  let minus_low = minus
  if plus > high
    let plus_low = high
    let minus_low = high - 0.05
  end

  * Pins present before a 1 us supply ramp. EN and the trim pins then go to
  * VIL and VIH (60 us) and to the rails (90 us) with EN low, EN rises
  * (120 us) and EN is low for 2 us (180 us). At the top common mode the
  * supply then steps at 300 us and back at 360 us.
  let stop = 240u
  if $point = 3
    let stop = 420u
  end
  alter @VDD[pwl] = [ 0 0 1u 0 2u $&top 300u $&top 301u $&stepped 360u $&stepped 361u $&top ]
  alter @VSP[pwl] = [ 0 $&plus 240u $&plus 241u $&plus_low ]
  alter @VSN[pwl] = [ 0 $&minus 240u $&minus 241u $&minus_low ]
  alter @VREF[pwl] = [ 0 0.5 1 0.5 ]
  alter @VEN[pwl] = [ 0 0 1u 0 2u $&top 60u $&top 60.01u $&level_low 90u $&level_low 90.01u 0 120u 0 120.01u $&top 180u $&top 180.01u 0 182u 0 182.01u $&top 300u $&top 301u $&stepped 360u $&stepped 361u $&top ]
  alter @VT6[pwl] = [ 0 0 1u 0 2u $&top 60u $&top 60.01u $&level_high 90u $&level_high 90.01u $&top 300u $&top 301u $&stepped 360u $&stepped 361u $&top ]
  alter @VT5[pwl] = [ 0 0 60u 0 60.01u $&level_low 90u $&level_low 90.01u 0 ]
  alter @VT4[pwl] = [ 0 0 60u 0 60.01u $&level_low 90u $&level_low 90.01u 0 ]
  alter @VT3[pwl] = [ 0 0 60u 0 60.01u $&level_low 90u $&level_low 90.01u 0 ]
  alter @VT2[pwl] = [ 0 0 60u 0 60.01u $&level_low 90u $&level_low 90.01u 0 ]
  alter @VT1[pwl] = [ 0 0 60u 0 60.01u $&level_low 90u $&level_low 90.01u 0 ]
  alter @VT0[pwl] = [ 0 0 60u 0 60.01u $&level_low 90u $&level_low 90.01u 0 ]
  tran 50n $&stop 0 50n
  let su_bias = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_kick = @m.xdut.xcore.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
  set file = startup_fast_{$point}.dat
  wrdata $file v(out) su_bias su_tail su_kick
  meas tran idd_levels avg i(vdd) from=75u to=88u
  meas tran idd_rails avg i(vdd) from=105u to=118u
  echo "raw idd_levels_$point $&idd_levels"
  echo "raw idd_rails_$point $&idd_rails"

  * Pins, EN and TRIM6 ramping with the supply
  alter @VDD[pwl] = [ 0 0 1u 0 2u $&top ]
  alter @VSP[pwl] = [ 0 0 1u 0 2u $&plus ]
  alter @VSN[pwl] = [ 0 0 1u 0 2u $&minus ]
  alter @VREF[pwl] = [ 0 0 1u 0 2u 0.5 ]
  alter @VEN[pwl] = [ 0 0 1u 0 2u $&top ]
  alter @VT6[pwl] = [ 0 0 1u 0 2u $&top ]
  alter @VT5[pwl] = [ 0 0 1 0 ]
  alter @VT4[pwl] = [ 0 0 1 0 ]
  alter @VT3[pwl] = [ 0 0 1 0 ]
  alter @VT2[pwl] = [ 0 0 1 0 ]
  alter @VT1[pwl] = [ 0 0 1 0 ]
  alter @VT0[pwl] = [ 0 0 1 0 ]
  tran 50n 60u 0 50n
  let su_bias = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_kick = @m.xdut.xcore.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
  set file = startup_ramped_{$point}.dat
  wrdata $file v(out) su_bias su_tail su_kick

  * 1 ms supply ramp, pins present before it
  alter @VDD[pwl] = [ 0 0 1u 0 1001u $&top ]
  alter @VSP[pwl] = [ 0 $&plus 1 $&plus ]
  alter @VSN[pwl] = [ 0 $&minus 1 $&minus ]
  alter @VREF[pwl] = [ 0 0.5 1 0.5 ]
  alter @VEN[pwl] = [ 0 0 1u 0 1001u $&top ]
  alter @VT6[pwl] = [ 0 0 1u 0 1001u $&top ]
  tran 1u 1100u 0 1u
  let su_bias = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_kick = @m.xdut.xcore.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
  set file = startup_slow_{$point}.dat
  wrdata $file v(out) su_bias su_tail su_kick

  * 1 ms supply ramp, pins ramping with it
  alter @VSP[pwl] = [ 0 0 1u 0 1001u $&plus ]
  alter @VSN[pwl] = [ 0 0 1u 0 1001u $&minus ]
  alter @VREF[pwl] = [ 0 0 1u 0 1001u 0.5 ]
  tran 1u 1100u 0 1u
  let su_bias = @m.xdut.xbias.xms3.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
  let su_kick = @m.xdut.xcore.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
  set file = startup_slowramped_{$point}.dat
  wrdata $file v(out) su_bias su_tail su_kick
end
.endc
.end
