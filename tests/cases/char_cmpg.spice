* sdl_cmpg_1, extracted by Magic through signoff extract; a test input copied from build/extracted/sdl_cmpg_1.spice
.subckt sdl_cmpg_1 QH QL CLK CMP VDD VSS
X0 VDD CLK CMP VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X1 kb CMP VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.204p ps=1.96u w=0.3u l=0.13u pre_layout=0
X2 nf QH CMP VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X3 VSS CLK nf VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X4 VDD kb CMP VDD sg13_lv_pmos ad=0.108p pd=1.02u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 kb CMP VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.108p ps=1.02u w=0.3u l=0.13u pre_layout=0
X6 CMP QL nf VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
Cw0 CLK CMP 1.175e-17
Cw1 CLK QH 1.3837e-16
Cw2 CLK VDD 1.3564e-16
Cw3 CLK VSS 1.4744e-16
Cw4 CLK nf 5.62e-18
Cw5 CMP QH 1.6286e-16
Cw6 CMP QL 1.1451e-16
Cw7 CMP VDD 5.8271e-16
Cw8 CMP VSS 4.6581e-16
Cw9 CMP kb 2.9317e-16
Cw10 CMP nf 1.9173e-16
Cw11 QH QL 1.856e-17
Cw12 QH VDD 2.48e-17
Cw13 QH VSS 4.785e-17
Cw14 QH nf 5.361e-17
Cw15 QL VDD 4.372e-17
Cw16 QL VSS 9.383e-17
Cw17 QL nf 6.574e-17
Cw18 VDD VSS 1.0335e-16
Cw19 VDD kb 2.9029e-16
Cw20 VDD nf 4.34e-18
Cw21 VSS kb 2.1632e-16
Cw22 VSS nf 4.1353e-16
.ends sdl_cmpg_1
