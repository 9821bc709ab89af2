/* Tiny latch library for tool checks, with invented values */
library (tiny_latch) {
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
  operating_conditions (tiny_latch) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tiny_latch;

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

  cell (sg13g2_dlhrq_1) {
    area : 30.0;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.09, 0.79");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (async_2x2) {
          values ("0.12, 0.17", "0.22, 0.27");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (async_2x2) {
          values ("-0.07, -0.02", "-0.15, -0.10");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.14, 0.84");
        }
      }
    }
  }

  cell (sg13g2_dllrq_1) {
    area : 30.0;
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("0.10, 0.80");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (async_2x2) {
          values ("0.13, 0.18", "0.23, 0.28");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (async_2x2) {
          values ("-0.06, -0.01", "-0.14, -0.09");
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
  }
}
