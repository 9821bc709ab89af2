library (yagelib_tt_1p20V_25C_fresh) {
  comment : "Written by yagelib from its own ngspice runs, run 0fde759-84fbd0bb, ageing condition fresh";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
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
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.109064, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.149347, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.068964, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.149347, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.109064, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.133966, 0.8606, 2.105, 4.179");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.129944, 0.056152, 0.015198, -0.026917", \
            "0.28363, 0.199829, 0.155579, 0.112061", \
            "0.429626, 0.333557, 0.282715, 0.235107", \
            "0.608398, 0.501953, 0.444641, 0.392456" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.101584, -0.042246, -0.007073, 0.031057", \
            "-0.250193, -0.182407, -0.145891, -0.107373", \
            "-0.382595, -0.308088, -0.268496, -0.228545", \
            "-0.539727, -0.463906, -0.423, -0.382378" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.113214, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.096613, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.113214, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.082758, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.147089, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.061212, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.147089, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.082758, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.136225, 0.8606, 2.105, 4.179");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.132385, 0.056458, 0.015564, -0.027283", \
            "0.285645, 0.200317, 0.156311, 0.111877", \
            "0.429626, 0.33313, 0.283997, 0.235779", \
            "0.604797, 0.499512, 0.445984, 0.394714" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.09926, -0.039973, -0.004548, 0.033533", \
            "-0.247285, -0.179771, -0.143108, -0.104612", \
            "-0.378455, -0.304536, -0.265012, -0.225232", \
            "-0.533704, -0.45873, -0.418406, -0.378308" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.110346, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.081476, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.110346, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
