* asymmetry of a netlist without the core
.subckt recalsense_other VDD VSS ENT ENB VSP VSN VREF VOUT FB NB PB PC NC FOLDP FOLDN
C0 inp VREF 2f
C1 inn FB 2.2f
C2 inp VSP 5f
C3 inn VSN 5f
C4 FOLDP inp 1f
C5 FOLDN inn 1f
C6 inp xota_gbr 1f
C7 inn xota_gbr 1f
C8 inp xota_rga 1f
C9 inn xota_rga 1f
C10 inp VSS 10f
C11 inn VSS 10f
C12 FOLDP VDD 20f
C13 FOLDN VDD 20f
C14 inp xnet_pa11 3f
C15 inn xnet_pb11 3f
.ends recalsense_other
