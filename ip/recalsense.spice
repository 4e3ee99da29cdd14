* ----------------------------------------------------------------------------
* recalsense.spice   Trimmed current-sense front end, top level
* ----------------------------------------------------------------------------

.subckt recalsense VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
XBIAS VDD VSS EN nb pb pc nc ent enb recalsense_bias
XDAC  VDD VSS ent enb VREF nb TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 foldp foldn recalsense_trimdac
XGAIN VDD VSS ent enb GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 VSP VSN vspc vsnc VREF refc VOUT fbc
+ recalsense_gaintrim
XCORE VDD VSS ent enb vspc vsnc refc VOUT fbc nb pb pc nc foldp foldn recalsense_core
XWIRE VSS nb pb pc nc ent enb recalsense_wireload_bias
XWGT  VSS vspc vsnc refc fbc recalsense_wireload_gaintrim
.ends recalsense
