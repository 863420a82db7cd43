* nql carries no wiring capacitance at all
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
X0 nqh CLKB nql VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 nqh VDD 4.9152e-16
Cw1 QL VSS 2.2e-16
.ends sdl_and2_1
