* ----------------------------------------------------------------------------
* wireload.spice   Estimated wire loads of the schematic
* ----------------------------------------------------------------------------

* Estimates for routing that the schematic does not show, about 0.1 fF/um
* of minimum metal to the substrate. The core's share is replaced by its
* extraction once the core is drawn.

.subckt recalsense_wireload_core VSS INP INN FB VOUT FOLDP FOLDN
* 200 um runs along the resistor array and into the pair
CINP  INP   VSS 25f
CINN  INN   VSS 25f
CFB   FB    VSS 30f
CVOUT VOUT  VSS 50f
* 150 um from the folding sources to the DAC and the cascodes
CFP   FOLDP VSS 20f
CFN   FOLDN VSS 20f
.ends recalsense_wireload_core

.subckt recalsense_wireload_bias VSS NB PB PC NC ENT ENB
* 300 um bias and enable lines from the bias cell to the core and the DAC
CNB  NB  VSS 30f
CPB  PB  VSS 30f
CPC  PC  VSS 30f
CNC  NC  VSS 30f
CENT ENT VSS 30f
CENB ENB VSS 30f
.ends recalsense_wireload_bias
