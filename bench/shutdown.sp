shutdown.sp   Pin currents and VOUT with EN low
* ----------------------------------------------------------------------------
* shutdown.sp   Pin currents and VOUT with EN low
* ----------------------------------------------------------------------------

.include ip/wireload.spice
.include ip/recalsense_core.spice
.include ip/recalsense.spice

* --------------------------------------------------------------- levels
.param vih = {0.7*vdd}
.param vil = {0.3*vdd}

* --------------------------------------------------------------- sources
* 50 mV across the shunt. VIP, VIN and the VREF source read the pin
* currents.
VDD  vdd  0 {vdd}
VSP  sp0  0 1.65
VDIF sp0  sn0 0.05
VIP  sp0  spa 0
VIN  sn0  sna 0
RSP  spa  sp 1
RSN  sna  sn 1
VREF ref0 0 0.5
RREF ref0 ref 10
VEN  en0  0 {vil}
REN  en0  en 1k
VT6  t60  0 {vih}
VT0  t00  0 {vil}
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

* EN and the low trim pins at VIL = 0.3 VDD, TRIM6 at VIH = 0.7 VDD; then
* the same pins at the rails
foreach fraction 0.3 0
  let low = $fraction * supply
  let high = supply - low
  alter VEN dc = $&low
  alter VT6 dc = $&high
  alter VT0 dc = $&low
  let point = 0
  foreach common 0.35 1.65 $&supply
    alter VSP dc = $common
    let point = point + 1
    op
    let isp = i(VIP)
    let isn = i(VIN)
    let iref = -i(VREF)
    let output = v(out)
    let enable = v(en)
    echo "raw {$fraction}_{$&point}_en $&enable"
    echo "raw {$fraction}_{$&point}_isp $&isp"
    echo "raw {$fraction}_{$&point}_isn $&isn"
    echo "raw {$fraction}_{$&point}_iref $&iref"
    echo "raw {$fraction}_{$&point}_vout $&output"
    setplot const
  end
end
.endc
.end
