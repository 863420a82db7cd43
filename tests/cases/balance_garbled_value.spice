* A capacitor value that is no number
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
Cw0 nqh VDD 4.9x52e-16
Cw1 nql VDD 4.9152e-16
.ends sdl_and2_1
