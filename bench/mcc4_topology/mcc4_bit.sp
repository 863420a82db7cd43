* One bit of the sdl_mcc4_1 carry chain

* NH and NL take IH and IL where PH is high, which is the pair below, the carry-in
* rails or the output rails of the bit below, depending on the variant
.subckt mcc4_bit IH IL GH GL PH PL CLKB NH NL OH OL VDD VSS wpass=0.64u
XMP1 vdd_v CLKB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=2
XMP3 NH NL vdd_v VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP4 NL NH vdd_v VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
XMP2 OH NH vdd_v VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
XMN2 OH NH VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMP5 OL NL vdd_v VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
XMN4 OL NL VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN1 OH CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN5 OL CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN3 NH CLKB NL VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMN6 NH PH IH VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
XMN7 NH PL GL VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
XMN8 NL PH IL VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
XMN9 NL PL GH VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
.ends

* The same bit without the cross-coupled restorers P3 and P4
.subckt mcc4_bit_bare IH IL GH GL PH PL CLKB NH NL OH OL VDD VSS wpass=0.64u
XMP1 vdd_v CLKB VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=2
XMP2 OH NH vdd_v VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
XMN2 OH NH VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMP5 OL NL vdd_v VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
XMN4 OL NL VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN1 OH CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN5 OL CLKB VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
XMN3 NH CLKB NL VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
XMN6 NH PH IH VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
XMN7 NH PL GL VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
XMN8 NL PH IL VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
XMN9 NL PL GH VSS sg13_lv_nmos m=1 w={wpass} l=0.13u ng=1
.ends
