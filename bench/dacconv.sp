dacconv trim DAC converter stability and settling
* ----------------------------------------------------------------------------
* dacconv.sp   trim DAC converter loop, settling and current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdut   vddd   0      {vdd}
vbench vddb   0      {vdd}

* ---------------------------------------------------------------- bias line
inb    vddb   nb     5u
xnb    nb     nb     0      0      sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6

* ---------------------------------------------------------------- reference
vref   vrefs  0      dc 0.5 ac 1
rref   vrefs  vref   10

* ---------------------------------------------------------------- digital pins
* EN holds its DC value (high) for the operating points and rises at 1 us in
* the transient.
ven    ens    0      dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
ren    ens    en     1k
vt6    t6s    0      dc {vdd}
vt5    t5s    0      dc 0
vt4    t4s    0      dc 0
vt3    t3s    0      dc 0
vt2    t2s    0      dc 0
vt1    t1s    0      dc 0
vt0    t0s    0      dc 0
rt6    t6s    t6     1k
rt5    t5s    t5     1k
rt4    t4s    t4     1k
rt3    t3s    t3     1k
rt2    t2s    t2     1k
rt1    t1s    t1     1k
rt0    t0s    t0     1k

* ---------------------------------------------------------------- folding nodes
vfp    foldp  0      {vdd-0.35}
vfn    foldn  0      {vdd-0.35}

* ---------------------------------------------------------------- device under test
xdut   vddd 0 en vref nb t6 t5 t4 t3 t2 t1 t0 foldp foldn recalsense_trimdac

.control
set num_threads=1
save v(vddd) v(foldp) v(vref) v(xdut.rtop) i(vdut) i(vfp) i(vfn)

* ---------------------------------------------------------------- code 0 and 127
op
let vhigh = v(vddd)
let vfold = v(foldp)
set vh = "$&vhigh"
set vfold_low = "$&vfold"
alter vt6 dc = 0
op
let dfold0 = i(vfn) - i(vfp)
set dfold0 = "$&dfold0"
alter vt6 dc = $vh
alter vt5 dc = $vh
alter vt4 dc = $vh
alter vt3 dc = $vh
alter vt2 dc = $vh
alter vt1 dc = $vh
alter vt0 dc = $vh
op
let dfold127 = i(vfn) - i(vfp)
let iu = (dfold127 - $dfold0) / 254
let iu_na = iu * 1e9
set iu = "$&iu"
echo "iu_na = $&iu_na"

* ---------------------------------------------------------------- folding-node sensitivity
* full scale into FOLDP with the node at VDD - 0.5 V and VDD - 0.25 V
alter vfp dc = $vfold_low - 0.15
op
let ifold_low = -i(vfp)
set ifold_low = "$&ifold_low"
alter vfp dc = $vfold_low + 0.1
op
let ifold_shift_pct = 100 * (-i(vfp) / $ifold_low - 1)
echo "ifold_shift_pct = $&ifold_shift_pct"
alter vfp dc = $vfold_low

* ---------------------------------------------------------------- carry 63 to 64
alter vt6 dc = 0
op
let dfold63 = i(vfn) - i(vfp)
set dfold63 = "$&dfold63"
alter vt6 dc = $vh
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let dfold64 = i(vfn) - i(vfp)
let dnl_carry_lsb = (dfold64 - $dfold63) / (2 * $iu) - 1
echo "dnl_carry_lsb = $&dnl_carry_lsb"

* ---------------------------------------------------------------- supply current at code 64
let idd_ua = -i(vdut) * 1e6
echo "idd_ua = $&idd_ua"

* ---------------------------------------------------------------- loop gain
* The loop can't be opened from outside the cell. The amplifier compares
* VREF with RTOP at unity feedback, so T = H/(1 - H) with H = RTOP/VREF.
ac dec 40 10 1g
let hcl = v(xdut.rtop) / v(vref)
let tloop = hcl / (1 - hcl)
let tmag = abs(tloop)
let tph = 180 / pi * cph(tloop)
meas ac f_cross when tmag = 1 fall = 1
meas ac ph_cross find tph at = f_cross
meas ac t_low find tmag at = 10
let conv_pm_deg = 180 + ph_cross
let conv_ugf_mhz = f_cross / 1e6
let conv_dc_gain_db = 20 * log10(t_low)
echo "conv_ugf_mhz = $&conv_ugf_mhz"
echo "conv_dc_gain_db = $&conv_dc_gain_db"
echo "conv_pm_deg = $&conv_pm_deg"

* ---------------------------------------------------------------- power-down current
alter ven dc = 0
op
let idd_off_ua = -i(vdut) * 1e6
echo "idd_off_ua = $&idd_off_ua"
alter ven dc = $vh

* ---------------------------------------------------------------- enable settling at code 100
alter vt5 dc = $vh
alter vt2 dc = $vh
tran 10n 30u 0 20n
let ifp = -i(vfp)
meas tran i_final avg ifp from = 29u to = 30u
meas tran i_pp pp ifp from = 28u to = 30u
let band = abs(ifp - i_final) - 0.01 * abs(i_final)
meas tran t_enter when band = 0 fall = last
* The final current is held to 100 units of the operating-point Iu, and
* that Iu to 52 nA within the resistor's corner and temperature spread.
let iu_error = abs($iu / 52e-9 - 1)
let final_error = abs(i_final / (100 * $iu) - 1)
let ripple = i_pp / abs(i_final)
if iu_error < 0.4 & final_error < 0.2 & ripple < 0.01
  let conv_settle_us = (t_enter - 1u) * 1e6
  echo "conv_settle_us = $&conv_settle_us"
else
  echo "conv_settle failed: final $&i_final A, peak-to-peak $&i_pp A"
  let conv_settle_us = settle_failed
end
.endc

.end
