* Test input: sdl_and2_1 schematic with 0.30 um output pull-downs, as subcircuit calls for ngspice
.SUBCKT sdl_and2_1 AH AL BH BL CLKB QH QL VDD VSS
*.PININFO AH:I AL:I BH:I BL:I CLKB:I QH:O QL:O VDD:B VSS:B
* header and cross-coupled restorers on the virtual supply
XMP1 vdd_v CLKB VDD VDD sg13_lv_pmos m=1 w=1.68u l=0.13u ng=2
XMP3 nqh nql vdd_v VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP4 nql nqh vdd_v VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* output inverters
XMP2 QH nqh vdd_v VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
XMN2 QH nqh VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMP5 QL nql vdd_v VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
XMN4 QL nql VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* precharge pull-downs and equaliser
XMN1 QH CLKB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
XMN5 QL CLKB VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
XMN3 nqh CLKB nql VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* pass-gate tree
XMN6 nqh AH BL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN7 nqh AL AL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN8 nql AL AH VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN9 nql AH BH VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
