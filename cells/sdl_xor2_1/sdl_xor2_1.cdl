* SDL XOR2 schematic
.SUBCKT sdl_xor2_1 AH AL BH BL CLKB QH QL VDD VSS
*.PININFO AH:I AL:I BH:I BL:I CLKB:I QH:O QL:O VDD:B VSS:B
* header and cross-coupled restorers on the virtual supply
MP1 vdd_v CLKB VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
MP3 nqh nql vdd_v VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4 nql nqh vdd_v VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* output inverters
MP2 QH nqh vdd_v VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN2 QH nqh VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP5 QL nql vdd_v VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN4 QL nql VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* precharge pull-downs and equaliser
MN1 QH CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 QL CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 nqh CLKB nql VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* pass-gate tree: nqh = AH ? BH : BL, nql = AH ? BL : BH
MN6 nqh AH BH VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 nqh AL BL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8 nql AH BL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN9 nql AL BH VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
