* SDL cells whose outputs never move, for the delay bench's failure test
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
rqh QH VSS 1k
rql QL VSS 1k
.ends
.subckt sdl_xor2_1 AH AL BH BL CLKB QH QL VDD VSS
rqh QH VSS 1k
rql QL VSS 1k
.ends
.subckt sdl_cmpg_1 QH QL CLK CMP VDD VSS
rcmp CMP VDD 1k
.ends
