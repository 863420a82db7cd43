# Test input: an overlap table without its cell line
corner typ_1p20V_25C
vdd 1.2
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 0} 6.1e-05 0.0732
