/* Test input: the clock pin of one cell, and one garbled capacitance */
library (energy_test) {
  cell (sdl_and2_1) {
    pin (CLKB) {
      direction : input;
      capacitance : 0.00569;
    }
    pin (AH) {
      direction : input;
      capacitance : x;
    }
  }
}
