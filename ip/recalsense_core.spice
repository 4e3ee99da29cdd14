* ----------------------------------------------------------------------------
* recalsense_core.spice   Amplifier with its difference network
* ----------------------------------------------------------------------------

* The cell that is drawn. R2a's far end comes out on its own pin FB, which
* the top level joins to VOUT, so that the loop can be broken outside the
* drawn cell and its extracted phase margin measured.

.subckt recalsense_core VDD VSS ENT ENB VSP VSN VREF VOUT FB NB PB PC NC FOLDP FOLDN
XOTA  VDD VSS ENT ENB inp inn VOUT NB PB PC NC FOLDP FOLDN recalsense_ota
XNET  VSS VSP VSN VREF FB inp inn recalsense_diffnet
.ends recalsense_core
