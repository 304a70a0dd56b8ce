* ---------------------------------------------------------------------------
* groups.spice : stand-in matched groups of the offset study
* ---------------------------------------------------------------------------
* Hand-written. Device lines in the netlist generator's layout, one device
* of each group but two in M2 and three in MP5.

.SUBCKT solref_pair
+ D1 D2 VSS

xm1_0_0
+ D1 D1 VSS VSS
+ sg13_lv_nmos
+ w=0.7u l=10u ng=1 m=1

xm2_0_0
+ D2 D2 VSS VSS
+ sg13_lv_nmos
+ w=0.7u l=10u ng=1 m=1

xm2_1_0
+ D2 D2 VSS VSS
+ sg13_lv_nmos
+ w=0.7u l=10u ng=1 m=1

.ENDS

.SUBCKT solref_mirror
+ VDD VFB D1 D2 D3

xmp1_0
+ D1 VFB VDD VDD
+ sg13_lv_pmos
+ w=8u l=10u ng=1 m=1

xmp2_0
+ D2 VFB VDD VDD
+ sg13_lv_pmos
+ w=8u l=10u ng=1 m=1

xmp3_0
+ D3 VFB VDD VDD
+ sg13_lv_pmos
+ w=8u l=10u ng=1 m=1

.ENDS

.SUBCKT solref_amp
+ VDD VSS VA VB X VFB

xmn3_0_0
+ X VB VSS VSS
+ sg13_lv_nmos
+ w=0.7u l=10u ng=1 m=1

xmn4_0_0
+ VFB VA VSS VSS
+ sg13_lv_nmos
+ w=0.7u l=10u ng=1 m=1

xmp5_0
+ mp5_1 X VDD VDD
+ sg13_lv_pmos
+ w=7u l=10u ng=1 m=1

xmp5_1
+ mp5_2 X mp5_1 VDD
+ sg13_lv_pmos
+ w=7u l=10u ng=1 m=1

xmp5_2
+ X X mp5_2 VDD
+ sg13_lv_pmos
+ w=7u l=10u ng=1 m=1

xmp6_0
+ VFB X VDD VDD
+ sg13_lv_pmos
+ w=7u l=10u ng=1 m=1

.ENDS

.SUBCKT solref_vref
+ VDD VSS VREF

xdec1_mn3
+ close_1 T_1 VSS VSS
+ sg13_lv_nmos
+ w=0.15u l=10u ng=1 m=1

.ENDS
