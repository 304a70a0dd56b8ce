* ---------------------------------------------------------------------------
* coded.spice : solref_vref stand-in whose VREF follows its trim codes
* ---------------------------------------------------------------------------
* Hand-written. VREF at 27 C is (a + b g) times 1 + step (R4 code - 8), flat
* in temperature, where g runs on a line through g4 at R2 code 4 and g12 at
* R2 code 12. VREF follows the supply by 1 mV/V, so that the AC figures have
* a level to read. The bias tap sources a fixed current. A trim input counts
* as set above half the supply.

.param a=0.3 b=0.2 g4=1.0 g12=1.8 step=0.01 bias=100n

.subckt solref_vref VDD VSS VREF IBIAS TRIM_R2_0 TRIM_R2_1 TRIM_R2_2 TRIM_R2_3 TRIM_R4_0 TRIM_R4_1 TRIM_R4_2 TRIM_R4_3
br2 r2 VSS V = u(V(TRIM_R2_0) - 0.5 * V(VDD)) + 2 * u(V(TRIM_R2_1) - 0.5 * V(VDD))
+ + 4 * u(V(TRIM_R2_2) - 0.5 * V(VDD)) + 8 * u(V(TRIM_R2_3) - 0.5 * V(VDD))
br4 r4 VSS V = u(V(TRIM_R4_0) - 0.5 * V(VDD)) + 2 * u(V(TRIM_R4_1) - 0.5 * V(VDD))
+ + 4 * u(V(TRIM_R4_2) - 0.5 * V(VDD)) + 8 * u(V(TRIM_R4_3) - 0.5 * V(VDD))
bref VREF VSS V = (a + b * (g4 + (g12 - g4) * (V(r2) - 4) / 8)) * (1 + step * (V(r4) - 8)) + 1e-3 * (V(VDD) - 1.2)
bsupply VDD VSS I = 1e-6
ibias VDD IBIAS {bias}
.ends
