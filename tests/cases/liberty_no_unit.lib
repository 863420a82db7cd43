/* Test input: a library without a capacitance unit */
library (test_no_unit) {
  cell (sdl_small) {
    pin (BL) {
      capacitance : 0.00069;
    }
  }
}
