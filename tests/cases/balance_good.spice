* Balanced pair: every coupling of nqh matches its mirror on nql
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
X0 nqh CLKB nql VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u
+ w=0.3u l=0.13u
X1 vdd_v nql nqh VDD sg13_lv_pmos w=0.3u l=0.13u
X2 nql nqh vdd_v VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 nqh nql 4.4103e-16
Cw1 nqh QH 9.177e-17
Cw2 QL nql 91.77a
Cw3 nqh AL 1.9994e-16
Cw4 nql AH 0.19994f
Cw5 nqh CLKB 1.2e-16
Cw6 nql CLKB 1.0e-16
Cw7 CLKB nql 2.0e-17
Cw8 nqh VDD 4.9152e-16
Cw9 nql VDD 5.0e-16
Cw10 nqh VSS 3.0e-16
Cw11 nql VSS 3.0e-16
Cw12 nqh BL 86.22a
Cw13 nql BH 86.22a
Cw14 nqh vdd_v 3.0e-16
Cw15 nql vdd_v 3.1e-16
Cw16 QH VSS 2.3e-16
Cw17 AH AL 8.3e-17
.ends sdl_and2_1
