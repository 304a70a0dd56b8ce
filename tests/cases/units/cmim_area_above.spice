* cmim_area_above
* Hand-written test case for the netlist size check.

.SUBCKT case A B
xc1 A B cap_cmim w=75.01u l=75u m=1
.ENDS
