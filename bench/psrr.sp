psrr.sp   Supply rejection of the front end
* ----------------------------------------------------------------------------
* psrr.sp   Supply rejection of the front end
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* The AC source sits on VDD alone. EN and TRIM6 are tied to VDD through
* their 1 kOhm, as a driver on the same supply would hold them, so they
* carry the ripple too. The sense pins and VREF stay still.
VDD  vdd  0 {vdd} ac 1
VSP  sp0  0 1.65
VDIF sp0  sn0 0.05
RSP  sp0  sp 1
RSN  sn0  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
REN  vdd  en 1k
RT6  vdd  t6 1k
RT5  0    t5 1k
RT4  0    t4 1k
RT3  0    t3 1k
RT2  0    t2 1k
RT1  0    t1 1k
RT0  0    t0 1k
RG5  vdd  g5 1k
RG4  0    g4 1k
RG3  0    g3 1k
RG2  0    g2 1k
RG1  0    g1 1k
RG0  0    g0 1k

XDUT vdd 0 sp sn ref out en t6 t5 t4 t3 t2 t1 t0 g5 g4 g3 g2 g1 g0 recalsense

* --------------------------------------------------------------- load
RL out 0 10k
CL out 0 20p

.control
let supply = @VDD[dc]
let point = 0
set wr_singlescale
set wr_vecnames

* VSP at 1.65 V, then at VDD; 1 Hz stands for DC
foreach common 1.65 $&supply
  alter VSP dc = $common
  let point = point + 1
  set file = psrr_{$&point}.dat
  ac dec 10 1 1meg
  let gain = mag(v(out))
  wrdata $file gain
  setplot const
end
.endc
.end
