* Test input: an extracted netlist that holds another cell only
.subckt sdl_or2_1 AH AL BH BL CLKB QH QL VDD VSS
X0 QH CLKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
