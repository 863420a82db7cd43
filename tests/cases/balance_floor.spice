* Small couplings just past and just inside the 20 aF floor
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
Cw0 nqh VDD 50a
Cw1 nql VDD 70.5a
Cw2 nqh VSS 70.5a
Cw3 nql VSS 50a
Cw4 nqh CLKB 50a
Cw5 nql CLKB 69.5a
.ends sdl_and2_1
