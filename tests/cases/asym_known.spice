* asymmetry of a made-up core with known couplings
.subckt recalsense_bias VDD VSS inp NB
C0 inp VSS 1p
C1 NB VSS 2p
.ends recalsense_bias

.subckt recalsense_core VDD VSS ENT ENB VSP VSN VREF VOUT FB NB PB PC NC FOLDP FOLDN
X0 FOLDP inp xota_tail VSS sky130_fd_pr__nfet_05v0_nvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
X1 xota_tail inn FOLDN VSS sky130_fd_pr__nfet_05v0_nvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1
C0 inp xota_gbr 4f
C1 xota_gbr inp 3e-15
C2 inn xota_gbr 0.3f
C3 inn xota_rga 17.5f
C4 inp xota_rga 0.4fF
C5 inp VSS 7.7e-14
C6 INN vss 71.3f
C7 FOLDP VDD 50.8f
C8 FOLDN VDD 0.029p
C9 FOLDP inn 6.7f
C10 FOLDN inp 0.16f
C11 inp VREF 2f
C12 inn FB 2.1f
C13 inp net_1_2_3_4 0.3f
C14 inp a_100_200# 0.3f
C15 inn net_5_6_7_8 0.55f
C16 xota_gbr xota_rga 8.6f
C17 FOLDP
+ VSS 30f
C18 FOLDN VSS 31f
.ends recalsense_core
