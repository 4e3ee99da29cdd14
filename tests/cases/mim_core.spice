* mim_core, a cut-down extraction for the MIM double count
.subckt mim_core VDD VSS VOUT ga pg
X1 ga VOUT sky130_fd_pr__cap_mim_m3_1 l=21.64 w=21.64
X2 nd ga VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 ga VOUT sky130_fd_pr__cap_mim_m3_1 l=21.64 w=21.64
X4 pg VDD sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw0 VOUT ga 1.0e-13
Cw1 VDD pg 15f
Cw2 VOUT VSS 3.3e-14
Cw3 pg VDD 0.01p
.ends mim_core
