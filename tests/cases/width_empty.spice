* width case: sdl_and2_1 with an empty subcircuit
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
.ends
