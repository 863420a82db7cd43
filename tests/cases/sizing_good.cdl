* Test input: a reference inverter with one two-finger device
.SUBCKT inv_case A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
.ENDS
