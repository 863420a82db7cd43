* Test input: a subcircuit that is never closed
.SUBCKT inv_case A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
