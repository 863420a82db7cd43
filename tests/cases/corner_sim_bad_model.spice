* Test input: every sdl_and2_1 port, and a transistor of a model the kit does not define
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
XM0 QH CLKB VSS VSS no_such_nmos w=0.42u l=0.13u
.ends
