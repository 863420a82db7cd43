* Couplings just past and just inside 10%, above the 20 aF floor, in both orders
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
Cw0 nqh VDD 334a
Cw1 nql VDD 300a
Cw2 nqh VSS 300a
Cw3 nql VSS 334a
Cw4 nqh CLKB 333a
Cw5 nql CLKB 300a
Cw6 nqh vdd_v 300a
Cw7 nql vdd_v 333a
.ends sdl_and2_1
