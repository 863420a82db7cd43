# Test input: a characterisation result cut short inside its runs
cell sdl_and2_1 corner typ_1p20V_25C vdd 1.2 spec {clock CLKB precharge 1} runs {
    {kind leakage state {CLKB 1 AH 0 AL 0 BH 0 BL 0} measured {power 1.5e-11}}
