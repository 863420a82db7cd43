* nqh couples to QH far more than nql couples to QL
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
Cw0 nqh QH 90a
Cw1 nql QL 40a
Cw2 nqh QL 2a
Cw3 nql QH 2a
Cw4 nqh AL 200a
Cw5 nql AH 200a
Cw6 nqh VDD 500a
Cw7 nql VDD 500a
.ends sdl_and2_1
