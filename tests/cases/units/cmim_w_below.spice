* cmim_w_below
* Hand-written test case for the netlist size check.

.SUBCKT case A B
xc1 A B cap_cmim w=1.13u l=40u m=1
.ENDS
