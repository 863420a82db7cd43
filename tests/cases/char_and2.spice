* sdl_and2_1, extracted by Magic through signoff extract; a test input copied from build/extracted/sdl_and2_1.spice
.subckt sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
X0 QL nql VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X1 nqh nql vdd_v VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 vdd_v nql QL VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X3 VSS CLKB QL VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X4 BL AH nqh VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X5 VDD CLKB vdd_v VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X6 VSS nqh QH VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X7 nqh AL AL VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X8 QH nqh vdd_v VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X9 nql AH BH VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X10 QH CLKB VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X11 AH AL nql VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X12 nqh CLKB nql VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X13 vdd_v CLKB VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X14 vdd_v nqh nql VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 AH AL 8.446e-17
Cw1 AH BH 1.012e-17
Cw2 AH BL 7.82e-18
Cw3 AH CLKB 2.4e-18
Cw4 AH VDD 1.2647e-16
Cw5 AH VSS 3.4088e-16
Cw6 AH nqh 2.493e-17
Cw7 AH nql 2.2482e-16
Cw8 AH vdd_v 1.15e-18
Cw9 AL BH 3.6e-18
Cw10 AL BL 5.91e-18
Cw11 AL CLKB 2.13e-18
Cw12 AL VDD 3.812e-17
Cw13 AL VSS 6.0482e-16
Cw14 AL nqh 2.2023e-16
Cw15 AL nql 9.24e-18
Cw16 BH BL 1.911e-17
Cw17 BH VDD 3.16e-18
Cw18 BH VSS 3.294e-17
Cw19 BH nql 1.1103e-16
Cw20 BL VDD 2.83e-18
Cw21 BL VSS 3.294e-17
Cw22 BL nqh 1.1103e-16
Cw23 CLKB QH 6.598e-17
Cw24 CLKB QL 6.601e-17
Cw25 CLKB VDD 2.1372e-16
Cw26 CLKB VSS 8.0872e-16
Cw27 CLKB nqh 7.095e-17
Cw28 CLKB nql 8.047e-17
Cw29 CLKB vdd_v 1.605e-17
Cw30 QH QL 3.314e-17
Cw31 QH VDD 2.79e-17
Cw32 QH VSS 2.5323e-16
Cw33 QH nqh 1.3213e-16
Cw34 QH nql 3.6e-18
Cw35 QH vdd_v 1.8831e-16
Cw36 QL VDD 2.79e-17
Cw37 QL VSS 2.5282e-16
Cw38 QL nqh 4.22e-18
Cw39 QL nql 1.3123e-16
Cw40 QL vdd_v 1.8831e-16
Cw41 VDD VSS 1.3062e-16
Cw42 VDD nqh 4.7411e-16
Cw43 VDD nql 4.8243e-16
Cw44 VDD vdd_v 1.04564e-15
Cw45 VSS nqh 3.4038e-16
Cw46 VSS nql 3.7283e-16
Cw47 VSS vdd_v 1.1815e-16
Cw48 nqh nql 1.21956e-15
Cw49 nqh vdd_v 2.2144e-16
Cw50 nql vdd_v 2.1811e-16
.ends sdl_and2_1
