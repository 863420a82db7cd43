* The clock gates only devices with a port on one side
.subckt no_pair A CLKB Q VDD VSS
X1 Q CLKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 VDD CLKB vdd_v VDD sg13_lv_pmos w=0.84u l=0.13u
X4 nx A Q VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
