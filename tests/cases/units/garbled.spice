* garbled
* Hand-written test case: a device line cut in half.

.SUBCKT case A B VSS
xm1 A B VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 m=1
m2 A B
.ENDS
