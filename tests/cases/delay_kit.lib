/* Small kit Liberty for the delay check's tests: linear 2 by 2 tables */
library (delay_kit) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (kit_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_xor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.07, 0.11", "0.11, 0.15");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.09", "0.09, 0.13");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.08, 0.12", "0.12, 0.16");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.04, 0.08", "0.08, 0.12");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.09", "0.09, 0.13");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.06, 0.10", "0.10, 0.14");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.09", "0.09, 0.13");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.06, 0.10", "0.10, 0.14");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
    }
  }
  cell (sg13g2_a21o_1) {
    pin (A2) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.002;
      fall_capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "B1";
        when : "(!A1 * !A2)";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.06, 0.10", "0.10, 0.14");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.09", "0.09, 0.13");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.04, 0.08", "0.06, 0.10");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(A1 * !A2)";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      timing () {
        related_pin : "A2";
        when : "!B1";
        cell_rise (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.09", "0.09, 0.13");
        }
        rise_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
        cell_fall (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.06, 0.10", "0.10, 0.14");
        }
        fall_transition (kit_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
    }
  }
}
