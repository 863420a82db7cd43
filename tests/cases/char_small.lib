/* Test input: a small Liberty library of one cell, with comments and continued lines */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (cellx) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.00249;
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x3) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003, 0.008");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023" \
            );
        }
        fall_power (energy_2x3) {
          values ("0.0011, 0.0012, 0.0013", "0.0021, 0.0022, 0.0023");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x3) {
          values ("0.5, 0.6, 0.7", "0.8, 0.9, x");
        }
      }
    }
  }
}
