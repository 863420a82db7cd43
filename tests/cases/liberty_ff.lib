/* Test input: a library in fF */
library (test_ff) {
  capacitive_load_unit (1, ff);
  cell (sdl_small) {
    pin (BL) {
      capacitance : 0.69;
    }
  }
}
