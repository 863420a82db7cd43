# Datasheet test case: overlap table of sdl_and2_1, the greatest current last
cell sdl_and2_1
corner slow_1p08V_125C
vdd 1.08
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 0} 3.2e-05 0.0346
overlap {CLKB 1 AH 0 AL 1 BH 1 BL 0} 3.2e-05 0.0346
overlap {CLKB 1 AH 0 AL 1 BH 0 BL 1} 3.2e-05 0.0346
overlap {CLKB 1 AH 1 AL 0 BH 1 BL 0} 3.2e-05 0.0346
overlap {CLKB 1 AH 1 AL 0 BH 0 BL 1} 3.3e-05 0.0356
