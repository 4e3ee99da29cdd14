* ----------------------------------------------------------------------------
* recalsense_diffnet.spice   Matched res_high_po difference network
* ----------------------------------------------------------------------------

* Every resistor is built of the same 20 kOhm unit (w = 1 um, l = 60.4 um),
* so the ratio R2/R1 = 20 rests on matching alone. R2a and R2b are 20 units
* in series. R1a and R1b, whose mismatch sets the CMRR, are two parallel
* strings of two units each, four times the area of one unit at the same
* value. Units are repeated instances because m= on copies shares one
* mismatch draw. Bodies sit on VSS, the substrate.

.subckt recalsense_diffnet VSS VSP VSN VREF OUT INP INN

* R1a, VSP to INP
XR1A1 VSP  pa1  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR1A2 pa1  INP  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR1A3 VSP  pa2  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR1A4 pa2  INP  VSS sky130_fd_pr__res_high_po w=1 l=60.4

* R1b, VSN to INN
XR1B1 VSN  pb1  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR1B2 pb1  INN  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR1B3 VSN  pb2  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR1B4 pb2  INN  VSS sky130_fd_pr__res_high_po w=1 l=60.4

* R2b, INP to VREF
XR2B01 INP   nb01  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B02 nb01  nb02  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B03 nb02  nb03  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B04 nb03  nb04  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B05 nb04  nb05  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B06 nb05  nb06  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B07 nb06  nb07  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B08 nb07  nb08  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B09 nb08  nb09  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B10 nb09  nb10  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B11 nb10  nb11  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B12 nb11  nb12  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B13 nb12  nb13  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B14 nb13  nb14  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B15 nb14  nb15  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B16 nb15  nb16  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B17 nb16  nb17  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B18 nb17  nb18  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B19 nb18  nb19  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2B20 nb19  VREF  VSS sky130_fd_pr__res_high_po w=1 l=60.4

* R2a, INN to OUT
XR2A01 INN   na01  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A02 na01  na02  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A03 na02  na03  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A04 na03  na04  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A05 na04  na05  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A06 na05  na06  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A07 na06  na07  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A08 na07  na08  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A09 na08  na09  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A10 na09  na10  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A11 na10  na11  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A12 na11  na12  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A13 na12  na13  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A14 na13  na14  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A15 na14  na15  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A16 na15  na16  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A17 na16  na17  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A18 na17  na18  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A19 na18  na19  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XR2A20 na19  OUT   VSS sky130_fd_pr__res_high_po w=1 l=60.4

.ends recalsense_diffnet
