* ----------------------------------------------------------------------------
* recalsense.spice   Trimmed current-sense front end, top level
* ----------------------------------------------------------------------------

.subckt recalsense VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XBIAS VDD VSS EN nb pb pc nc ent enb recalsense_bias
XDAC  VDD VSS ent enb VREF nb TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 foldp foldn recalsense_trimdac
XCORE VDD VSS ent enb VSP VSN VREF VOUT VOUT nb pb pc nc foldp foldn recalsense_core
XWIRE VSS nb pb pc nc ent enb recalsense_wireload_bias
.ends recalsense
