* nmos_w_above
* Hand-written test case for the netlist size check.

.SUBCKT case A B VSS
xm1 A B VSS VSS sg13_lv_nmos w=10.01u l=10u ng=1 m=1
.ENDS
