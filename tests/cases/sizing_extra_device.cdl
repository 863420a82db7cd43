* Test input: the reference inverter with one device that has no size
.SUBCKT inv_case A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
