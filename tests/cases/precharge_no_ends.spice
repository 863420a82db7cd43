* A subcircuit cut short
.subckt cut CLKB Q VDD VSS
X0 n1h CLKB n1l VSS sg13_lv_nmos w=0.3u l=0.13u
