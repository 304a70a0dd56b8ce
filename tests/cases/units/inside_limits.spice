* inside_limits
* Hand-written test case for the netlist size check, every size on its bound.

.SUBCKT case A B VSS VDD
xm1 A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xm2 A B VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1
xm3 A B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xm4 A B VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1
xr1 A B VSS rhigh w=0.5u l=40u m=1
xc1 A B cap_cmim w=75u l=75u m=1
xc2 A B cap_cmim w=1.14u l=1.14u m=1
.ENDS
