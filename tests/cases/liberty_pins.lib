/* Test input: two cells with a pin BL of different capacitance, and broken pins */
library (test_pins) {
  capacitive_load_unit (1, pf);
  cell (sdl_small) {
    pin (BL) {
      direction : input;
      capacitance : 0.00069;
      rise_capacitance : 0.00070;
    }
  }
  cell (sdl_large) {
    pin (BH) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (BL) {
      direction : input;
      capacitance : 0.0012;
    }
  }
  cell (sdl_no_cap) {
    pin (BL) {
      direction : input;
      rise_capacitance : 0.00070;
    }
  }
  cell (sdl_garbled) {
    pin (BL) {
      direction : input;
      capacitance : small;
    }
  }
}
