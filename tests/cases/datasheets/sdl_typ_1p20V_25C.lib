/* Datasheet test case: sdl_and2_1 with 2 by 2 clock-arc tables, at typ_1p20V_25C */
library (sdl_typ_1p20V_25C) {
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
      value : 108.59;
    }
    leakage_power () {
      when : "!CLKB & AH & !AL & BH & !BL";
      value : 180.98;
    }
    leakage_power () {
      when : "!CLKB & !AH & AL & !BH & BL";
      value : 180.98;
    }
    leakage_power () {
      when : "CLKB & !AH & AL & !BH & !BL";
      value : 7.3187e+07;
    }
    leakage_power () {
      when : "CLKB & !AH & AL & BH & !BL";
      value : 7.3187e+07;
    }
    leakage_power () {
      when : "CLKB & !AH & AL & !BH & BL";
      value : 7.3187e+07;
    }
    leakage_power () {
      when : "CLKB & AH & !AL & BH & !BL";
      value : 7.3187e+07;
    }
    leakage_power () {
      when : "CLKB & AH & !AL & !BH & BL";
      value : 7.3187e+07;
    }
    cell_leakage_power : 156.85;
    pin (CLKB) {
      direction : input;
      capacitance : 0.00569;
    }
    pin (AH) {
      direction : input;
      capacitance : 0.00299;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.0109375");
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
      capacitance : 0.00249;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.015625");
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
      capacitance : 0.00069;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.05");
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.0640625");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.00069;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.05");
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.05");
          index_2 ("0.05");
          values ("-0.0640625");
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
            "0.0455462, 0.0586295", \
"0.0560988, 0.0690486" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ( \
            "0.0240226, 0.0299644", \
"0.0380083, 0.0438089" \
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
            "0.0455462, 0.0586295", \
"0.0560988, 0.0690486" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.003");
          values ( \
            "0.0240226, 0.0299644", \
"0.0380083, 0.0438089" \
          );
        }
      }
    }
  }
}
