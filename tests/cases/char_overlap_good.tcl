# Test input: an overlap table of two states and one DC pin
cell sdl_and2_1
corner typ_1p20V_25C
vdd 1.2
dcpin AL {CLKB 1 AH 0 BH 0 BL 0} 6.1e-05
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 0} 6.1e-05 0.0732
overlap {CLKB 1 AH 1 AL 0 BH 1 BL 0} 5.9e-05 0.0708
