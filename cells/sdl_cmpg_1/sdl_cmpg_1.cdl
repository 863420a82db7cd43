* SDL completion generator schematic
.SUBCKT sdl_cmpg_1 QH QL CLK CMP VDD VSS
*.PININFO QH:I QL:I CLK:I CMP:O VDD:B VSS:B
* precharge, evaluate branches and footer
MP1 CMP CLK VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 CMP QH nf VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 CMP QL nf VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 nf CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* keeper and its inverter
MP2 CMP kb VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP3 kb CMP VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN4 kb CMP VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
