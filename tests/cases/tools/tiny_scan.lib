/* Tiny scan flop library for tool checks, with invented values */
library (tiny_scan) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tiny_scan) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tiny_scan;

  lu_table_template (async_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.5");
  }

  cell (sg13g2_dfrbp_1) {
    area : 40.0;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.10, 0.80");
        }
        fall_constraint (width_2) {
          values ("0.12, 0.82");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (async_2x2) {
          values ("0.10, 0.15", "0.20, 0.25");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (async_2x2) {
          values ("-0.08, -0.03", "-0.16, -0.11");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.15, 0.85");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }

  cell (sg13g2_sdfbbp_1) {
    area : 70.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SCE)|(SCD&SCE)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.12, 0.82");
        }
        fall_constraint (width_2) {
          values ("0.14, 0.84");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (async_2x2) {
          values ("0.10, 0.15", "0.20, 0.25");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (async_2x2) {
          values ("-0.08, -0.03", "-0.16, -0.11");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.15, 0.85");
        }
      }
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.0015;
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.0015;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (async_2x2) {
          values ("0.11, 0.16", "0.21, 0.26");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (async_2x2) {
          values ("-0.09, -0.04", "-0.17, -0.12");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.16, 0.86");
        }
      }
    }
  }

  cell (sg13g2_sdfrbp_2) {
    area : 60.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SCE)|(SCD&SCE)";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.11, 0.81");
        }
        fall_constraint (width_2) {
          values ("0.13, 0.83");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (async_2x2) {
          values ("0.10, 0.15", "0.20, 0.25");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (async_2x2) {
          values ("-0.08, -0.03", "-0.16, -0.11");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.15, 0.85");
        }
      }
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
      capacitance : 0.0015;
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
      capacitance : 0.0015;
    }
  }
}
