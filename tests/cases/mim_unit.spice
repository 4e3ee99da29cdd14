* lone 21.635 um MIM unit, as Magic extracts it
.subckt mim_21p635 top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=21.64 w=21.64
C0 bottom top 41.7634f
C1 top VSUBS 2.23948f
C2 bottom VSUBS 10.9876f
.ends
