* ideal top level with both trims for the gain trim testbench
* VOUT = VREF + G * (VSP - VSN + 3.1 mV + 0.19 mV * (TRIM - 64)), where
* G = 19.91 + 0.008 * (GTRIM - 32) + 0.01 * (VDD - 3.3) + 2e-5 * (T - 27)
.subckt recalsense VDD VSS VSP VSN VREF VOUT EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0
.func high(pin) {u(pin - V(VDD) / 2)}
BOUT VOUT VSS V = V(VREF, VSS) +
+ (19.91 + 0.008 * (32 * high(V(GTRIM5)) + 16 * high(V(GTRIM4)) + 8 * high(V(GTRIM3))
+   + 4 * high(V(GTRIM2)) + 2 * high(V(GTRIM1)) + high(V(GTRIM0)) - 32)
+   + 0.01 * (V(VDD) - 3.3) + 2e-5 * (temper - 27))
+ * (V(VSP) - V(VSN) + 3.1e-3 + 0.19e-3 * (64 * high(V(TRIM6)) + 32 * high(V(TRIM5)) + 16 * high(V(TRIM4))
+   + 8 * high(V(TRIM3)) + 4 * high(V(TRIM2)) + 2 * high(V(TRIM1)) + high(V(TRIM0)) - 64))
.ends recalsense
