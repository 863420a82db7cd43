* Two equalised pairs, an output pull-down and a header on the clock
.subckt two_bit A B CLKB Q VDD VSS
X0 n1h CLKB n1l VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Q CLKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 VDD CLKB vdd_v VDD sg13_lv_pmos w=0.84u l=0.13u
X3 n2l CLKB n2h VSS sg13_lv_nmos
+ w=0.3u l=0.13u
X4 n1h A B VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 n1h n1l 0.5f
Cw1 n1h VSS 1.0f
Cw2 n1h CLKB 200a
Cw3 VDD n1h 3e-16
Cw4 n1l VSS 1.2f
Cw5 n1l Q 0.1f
Cw6 n1h VSS 0.25f
.ends
