/* Datasheet test case: the kit's sg13g2_and2_1, its area alone, at slow_1p08V_125C */
library (sg13g2_stdcell_slow_1p08V_125C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_and2_1) {
    area : 9.072;
  }
}
