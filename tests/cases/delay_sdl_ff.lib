/* Small SDL Liberty for the delay check's tests: loads in fF */
library (delay_sdl) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sdl_cmpg_1) {
    pin (CMP) {
      direction : output;
      timing () {
        related_pin : "QH";
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.10", "0.09, 0.14");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.04, 0.08", "0.06, 0.10");
        }
      }
      timing () {
        related_pin : "QL";
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.06, 0.11", "0.10, 0.15");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.09", "0.07, 0.11");
        }
      }
    }
  }
  cell (sdl_and2_1) {
    pin (CLKB) {
      direction : input;
      capacitance : 0.005;
    }
    pin (QH) {
      direction : output;
      timing () {
        related_pin : "CLKB";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.06, 0.10", "0.10, 0.14");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.04, 0.06", "0.06, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.04", "0.03, 0.05");
        }
      }
    }
  }
}
