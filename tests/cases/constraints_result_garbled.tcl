cell sdl_and2_1 corner typ_1p20V_25C searches {{kind setup pin AH}}
