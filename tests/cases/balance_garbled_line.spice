* A capacitor line without its second net
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
Cw0 nqh 4.9152e-16
Cw1 nql VDD 4.9152e-16
.ends sdl_and2_1
