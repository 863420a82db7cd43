* Two equalisers on one pair
.subckt twice CLKB Q VDD VSS
X0 n1h CLKB n1l VSS sg13_lv_nmos w=0.3u l=0.13u
X1 n1l CLKB n1h VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
