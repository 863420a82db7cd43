/* Datasheet test case: sdl_and2_1 with 2 by 2 clock-arc tables, at slow_1p08V_125C */
library (sdl_slow_1p08V_125C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05");
    index_2 ("0.001, 0.003");
  }
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05");
    index_2 ("0.05");
  }
  cell (sdl_and2_1) {
    area : 29.0304;
    leakage_power () {
      when : "CLKB & !AH & !AL & !BH & !BL";
      value : 921.2;
    }
    leakage_power () {
      when : "!CLKB & AH & !AL & BH & !BL";
      value : 725.8;
    }
    leakage_power () {
      when : "!CLKB & !AH & AL & !BH & BL";
      value : 725.8;
    }
    leakage_power () {
      when : "CLKB & !AH & AL & !BH & !BL";
      value : 3.4948e+07;
    }
    leakage_power () {
      when : "CLKB & !AH & AL & BH & !BL";
      value : 3.4948e+07;
    }
    leakage_power () {
      when : "CLKB & !AH & AL & !BH & BL";
      value : 3.4948e+07;
    }
    leakage_power () {
      when : "CLKB & AH & !AL & BH & !BL";
      value : 3.4948e+07;
    }
    leakage_power () {
      when : "CLKB & AH & !AL & !BH & BL";
      value : 3.4948e+07;
    }
    cell_leakage_power : 790.93;
    pin (CLKB) {
      direction : input;
      capacitance : 0.00548;
    }
    pin (AH) {
      direction : input;
      capacitance : 0.00296;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.0453125");
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.5");
        }
      }
    }
    pin (AL) {
      direction : input;
      capacitance : 0.00225;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.059375");
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.5");
        }
      }
    }
    pin (BH) {
      direction : input;
      capacitance : 0.00072;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.059375");
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.0890625");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.00072;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.059375");
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.0875");
        }
      }
    }
    pin (QH) {
      direction : output;
      function : "!CLKB & AH & BH";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLKB";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ( \
            "0.0655, 0.0799", \
"0.082, 0.1004" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ( \
            "0.039, 0.045", \
"0.0487, 0.0585" \
          );
        }
      }
    }
    pin (QL) {
      direction : output;
      function : "!CLKB & (AL | BL)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLKB";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ( \
            "0.0655, 0.0799", \
"0.082, 0.1004" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ( \
            "0.039, 0.045", \
"0.0487, 0.0585" \
          );
        }
      }
    }
  }
}
