* Test input: a device without a width
.SUBCKT inv_case A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 l=0.13u ng=1
.ENDS
