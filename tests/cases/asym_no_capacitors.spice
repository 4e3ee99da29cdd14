* asymmetry of a made-up core without capacitors
.subckt recalsense_bias VDD VSS inp NB
.ends recalsense_bias

.subckt recalsense_core VDD VSS ENT ENB VSP VSN VREF VOUT FB NB PB PC NC FOLDP FOLDN
X0 FOLDP inp xota_tail VSS sky130_fd_pr__nfet_05v0_nvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X1 xota_tail inn FOLDN VSS sky130_fd_pr__nfet_05v0_nvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
.ends recalsense_core
