swing.sp   Output swing against the shunt voltage
* ----------------------------------------------------------------------------
* swing.sp   Output swing against the shunt voltage
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- sources
* VSP - VSN ramps from 0 to 170 mV over 2 ms after a 20 us hold, slow
* enough for VOUT to follow within a millivolt. EN and TRIM6 are tied to
* VDD through their 1 kOhm, so they follow the supply steps below.
VDD  vdd  0 {vdd}
VSN  sn0  0 0.3
VDIF sp0  sn0 PWL(0 0 20u 0 2.02m 0.17)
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
let point = 0
set wr_singlescale
set wr_vecnames
save v(vdd) v(sp) v(sn) v(ref) v(out)

* VDD at 3.0 V and 3.6 V, each with VSN at 0.3 V and at VDD - 0.15 V
foreach supply 3.0 3.6
  alter VDD dc = $supply
  let high = $supply - 0.15
  foreach base 0.3 $&high
    alter VSN dc = $base
    let point = point + 1
    set file = swing_{$&point}.dat
    tran 4u 2.02m 0 4u
    wrdata $file v(vdd) v(sp) v(sn) v(ref) v(out)
    setplot const
  end
end
.endc
.end
