* ----------------------------------------------------------------------------
* wireload.spice   Estimated wire loads of the schematic
* ----------------------------------------------------------------------------

* Estimates for routing that the schematic does not show, about 0.1 fF/um
* of minimum metal to the substrate. The core is drawn, and its extraction
* brings its own.

.subckt recalsense_wireload_bias VSS NB PB PC NC ENT ENB
* 300 um bias and enable lines from the bias cell to the core and the DAC
CNB  NB  VSS 30f
CPB  PB  VSS 30f
CPC  PC  VSS 30f
CNC  NC  VSS 30f
CENT ENT VSS 30f
CENB ENB VSS 30f
.ends recalsense_wireload_bias

.subckt recalsense_wireload_gaintrim VSS VSPC VSNC REFC FBC
* 200 um from the gain trim's paths and series resistors to the core's pins
CVSP VSPC VSS 20f
CVSN VSNC VSS 20f
CREF REFC VSS 20f
CFB  FBC  VSS 20f
.ends recalsense_wireload_gaintrim
