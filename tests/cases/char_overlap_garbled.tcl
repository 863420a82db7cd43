# Test input: an overlap table with a current that is no number
cell sdl_and2_1
corner typ_1p20V_25C
vdd 1.2
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 0} 6.1e-5uA 0.0732
