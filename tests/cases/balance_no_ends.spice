* A subcircuit cut off before its end
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
Cw0 nqh VDD 4.9152e-16
Cw1 nql VDD 4.9152e-16
