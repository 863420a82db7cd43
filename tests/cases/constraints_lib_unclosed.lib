/* Test input for tests/constraints.test: the library group is not closed */
library (sdl_test) {
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2");
    index_2 ("0.05, 0.2");
  }
  cell (sdl_test_1) {
    pin (AH) {
      direction : input;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.0109, -0.012", \
            "-0.008, -0.009" \
          );
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.5, -0.5", \
            "-0.5, -0.5" \
          );
        }
      }
    }
    pin (AL) {
      direction : input;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0200, 0.02", "0.02, 0.02");
        }
      }
    }
    pin (QH) {
      direction : output;
      timing () {
        related_pin : "CLKB";
        timing_type : combinational;
        cell_rise (scalar) { values ("0.07"); }
      }
    }
  }
