* ----------------------------------------------------------------------------
* recalsense_diffnet.spice   Matched res_high_po difference network
* ----------------------------------------------------------------------------

* Typed out by recalsense_diffnet.py beside this file, which is the one to edit.
*
* Every resistor is built of the same 20 kOhm unit (w = 1.41 um,
* l = 85.63 um), so the ratio R2/R1 = 20 rests on matching alone. R2a and R2b
* are 20 units in series. R1a and R1b are four parallel strings of four units
* each, so that R1 averages 16 unit draws against R2's 20 and the ratio error
* is near 0.09 % one sigma. Units are repeated instances because m= on copies
* shares one mismatch draw. Bodies sit on VSS, the substrate.

.subckt recalsense_diffnet VSS VSP VSN VREF OUT INP INN

* R1a, VSP to INP
XR1A11   VSP   pa11  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A12   pa11  pa12  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A13   pa12  pa13  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A14   pa13  INP   VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A21   VSP   pa21  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A22   pa21  pa22  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A23   pa22  pa23  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A24   pa23  INP   VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A31   VSP   pa31  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A32   pa31  pa32  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A33   pa32  pa33  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A34   pa33  INP   VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A41   VSP   pa41  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A42   pa41  pa42  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A43   pa42  pa43  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1A44   pa43  INP   VSS sky130_fd_pr__res_high_po_1p41 l=85.63

* R1b, VSN to INN
XR1B11   VSN   pb11  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B12   pb11  pb12  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B13   pb12  pb13  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B14   pb13  INN   VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B21   VSN   pb21  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B22   pb21  pb22  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B23   pb22  pb23  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B24   pb23  INN   VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B31   VSN   pb31  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B32   pb31  pb32  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B33   pb32  pb33  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B34   pb33  INN   VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B41   VSN   pb41  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B42   pb41  pb42  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B43   pb42  pb43  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR1B44   pb43  INN   VSS sky130_fd_pr__res_high_po_1p41 l=85.63

* R2b, INP to VREF
XR2B01   INP   nb01  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B02   nb01  nb02  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B03   nb02  nb03  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B04   nb03  nb04  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B05   nb04  nb05  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B06   nb05  nb06  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B07   nb06  nb07  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B08   nb07  nb08  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B09   nb08  nb09  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B10   nb09  nb10  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B11   nb10  nb11  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B12   nb11  nb12  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B13   nb12  nb13  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B14   nb13  nb14  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B15   nb14  nb15  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B16   nb15  nb16  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B17   nb16  nb17  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B18   nb17  nb18  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B19   nb18  nb19  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2B20   nb19  VREF  VSS sky130_fd_pr__res_high_po_1p41 l=85.63

* R2a, INN to OUT
XR2A01   INN   na01  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A02   na01  na02  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A03   na02  na03  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A04   na03  na04  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A05   na04  na05  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A06   na05  na06  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A07   na06  na07  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A08   na07  na08  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A09   na08  na09  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A10   na09  na10  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A11   na10  na11  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A12   na11  na12  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A13   na12  na13  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A14   na13  na14  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A15   na14  na15  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A16   na15  na16  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A17   na16  na17  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A18   na17  na18  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A19   na18  na19  VSS sky130_fd_pr__res_high_po_1p41 l=85.63
XR2A20   na19  OUT   VSS sky130_fd_pr__res_high_po_1p41 l=85.63

.ends recalsense_diffnet
