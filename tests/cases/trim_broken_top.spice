* top level that calls a cell nobody defines, so the trim testbench must fail
.subckt recalsense VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
XMISSING VDD VSS VOUT recalsense_nocell
.ends recalsense
