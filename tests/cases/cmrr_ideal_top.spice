* top level of ideal sources for the tester: VOUT = VREF + 20 (VSP - VSN) + 1e-3 VSP
.subckt recalsense VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
EDIFF VOUT MID  VSP  VSN 20
ECM   MID  VREF VSP  VSS 1e-3
.ends recalsense
