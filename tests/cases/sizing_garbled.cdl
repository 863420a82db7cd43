* Test input: a device line cut short in its parameters
.SUBCKT inv_case A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=2
.ENDS
