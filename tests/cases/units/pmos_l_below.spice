* pmos_l_below
* Hand-written test case for the netlist size check.

.SUBCKT case A B VSS
xm1 A B VSS VSS sg13_lv_pmos w=4u l=0.129u ng=1 m=1
.ENDS
