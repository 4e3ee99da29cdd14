dacconv trim DAC converter stability and settling
* ----------------------------------------------------------------------------
* dacconv.sp   trim DAC converter loop, settling and current
* ----------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule rings on the current of the
* source that holds FOLDP, flipping it between 2.2 uA and 7.1 uA each step
* about the right 4.6 uA at code 100 (ss), and the settling read fails.
.option method=gear

* ---------------------------------------------------------------- supplies
vdut   vddd   0      {vdd}
vbench vddb   0      {vdd}

* ---------------------------------------------------------------- bias line
inb    vddb   nb     5u
xnb    nb     nb     0      0      sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6

* ---------------------------------------------------------------- reference
vref   vrefs  0      dc 0.5 ac 1
rref   vrefs  vref   10

* ---------------------------------------------------------------- enable
* The buffered enable pair that the bias cell hands the DAC. It holds its DC
* value (enabled) for the operating points and switches at 1 us in the
* transient.
vent   ents   0      dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
venb   enbs   0      dc 0     pwl(0 {vdd} 1u {vdd} 1.01u 0)
rent   ents   ent    1k
renb   enbs   enb    1k

* ---------------------------------------------------------------- trim pins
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
xdut   vddd 0 ent enb vref nb t6 t5 t4 t3 t2 t1 t0 foldp foldn recalsense_trimdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(foldp) v(vref) v(xdut.rtop) i(vdut) i(vfp) i(vfn)

* ---------------------------------------------------------------- code 0 and 127
op
let vhigh = v(vddd)
let vfold = v(foldp)
set vh = "$&vhigh"
set vfold_low = "$&vfold"
alter vt6 dc = 0
op
let dfold = i(vfn) - i(vfp)
echo "raw dfold_0 $&dfold"
alter vt6 dc = $vh
alter vt5 dc = $vh
alter vt4 dc = $vh
alter vt3 dc = $vh
alter vt2 dc = $vh
alter vt1 dc = $vh
alter vt0 dc = $vh
op
let dfold = i(vfn) - i(vfp)
echo "raw dfold_127 $&dfold"

* ---------------------------------------------------------------- folding-node sensitivity
* full scale into FOLDP with the node at VDD - 0.5 V and VDD - 0.25 V
alter vfp dc = $vfold_low - 0.15
op
let ifold = -i(vfp)
echo "raw ifold_low $&ifold"
alter vfp dc = $vfold_low + 0.1
op
let ifold = -i(vfp)
echo "raw ifold_high $&ifold"
alter vfp dc = $vfold_low

* ---------------------------------------------------------------- carry 63 to 64
alter vt6 dc = 0
op
let dfold = i(vfn) - i(vfp)
echo "raw dfold_63 $&dfold"
alter vt6 dc = $vh
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let dfold = i(vfn) - i(vfp)
echo "raw dfold_64 $&dfold"

* ---------------------------------------------------------------- supply current at code 64
let idd = -i(vdut)
echo "raw idd $&idd"

* ---------------------------------------------------------------- loop gain
* The loop can't be opened from outside the cell. The amplifier compares
* VREF with RTOP at unity feedback, so the loop gain is H/(1 - H) with
* H = RTOP/VREF.
ac dec 40 10 1g
let hre = real(v(xdut.rtop) / v(vref))
let him = imag(v(xdut.rtop) / v(vref))
wrdata dacconv_ac.dat hre him

* ---------------------------------------------------------------- power-down current
alter vent dc = 0
alter venb dc = $vh
op
let idd = -i(vdut)
echo "raw idd_off $&idd"
alter vent dc = $vh
alter venb dc = 0

* ---------------------------------------------------------------- enable settling at code 100
alter vt5 dc = $vh
alter vt2 dc = $vh
tran 10n 30u 0 20n
let ifp = -i(vfp)
wrdata dacconv_tran.dat ifp
.endc

.end
