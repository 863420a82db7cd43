* width case: sdl_and2_1 without .ends
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
X0 vdd_v CLKB VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X1 VDD CLKB vdd_v VDD sg13_lv_pmos w=0.84u l=0.13u
X2 QH nqh vdd_v VDD sg13_lv_pmos w=0.84u l=0.13u
X3 QL nql vdd_v VDD sg13_lv_pmos w=0.84u l=0.13u
X4 nqh nql vdd_v VDD sg13_lv_pmos w=0.3u l=0.13u
X5 nql nqh vdd_v VDD sg13_lv_pmos w=0.3u l=0.13u
X6 QH CLKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X7 QL CLKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X8 QH nqh VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X9 QL nql VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X10 nqh CLKB nql VSS sg13_lv_nmos w=0.3u l=0.13u
X11 nqh AH m1 VSS sg13_lv_nmos w=0.64u l=0.13u
X12 m1 BH VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X13 nql AL VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X14 nql BL VSS VSS sg13_lv_nmos w=0.64u l=0.13u
C0 nqh VSS 1.2f
C1 nql VSS 1.2f
