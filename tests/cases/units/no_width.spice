* no_width
* Hand-written test case: a transistor without its width.

.SUBCKT case A B VSS
xm1 A B VSS VSS sg13_lv_nmos l=10u ng=1 m=1
.ENDS
