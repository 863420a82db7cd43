# Datasheet test case: overlap table of sdl_and2_1, the greatest current first
cell sdl_and2_1
corner typ_1p20V_25C
vdd 1.2
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 0} 6.2e-05 0.0744
overlap {CLKB 1 AH 0 AL 1 BH 1 BL 0} 6.1e-05 0.0732
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 1} 6.1e-05 0.0732
overlap {CLKB 1 AH 1 AL 0 BH 1 BL 0} 6.1e-05 0.0732
overlap {CLKB 1 AH 1 AL 0 BH 0 BL 1} 6.0e-05 0.0720
