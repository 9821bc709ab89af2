library (yagelib_tt_1p20V_25C_clock_parked_high) {
  comment : "Written by yagelib from its own ngspice runs, run 703630b-aa656da5, ageing condition clock_parked_high";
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
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053556, 0.073858, 0.081076, 0.51636, 1.263, 2.5074");
          values ("0.07535, 0.077975, 0.086771, 0.08926, 0.123097, 0.135127, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087566, 0.089569, 0.092519, 0.51636, 1.263, 2.5074");
          values ("0.153428, 0.152179, 0.152252, 0.153063, 0.153522, 0.154198, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053556, 0.073858, 0.081076, 0.51636, 1.263, 2.5074");
          values ("0.11858, 0.119988, 0.12285, 0.12452, 0.132344, 0.135127, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087566, 0.089569, 0.092519, 0.51636, 1.263, 2.5074");
          values ("0.139136, 0.1382, 0.145187, 0.145944, 0.149282, 0.154198, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053556, 0.073858, 0.081076, 0.51636, 1.263, 2.5074");
          values ("0.11858, 0.119988, 0.12285, 0.12452, 0.132344, 0.135127, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087566, 0.089569, 0.092519, 0.51636, 1.263, 2.5074");
          values ("0.153428, 0.152179, 0.152252, 0.153063, 0.153522, 0.154198, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.134564, 0.109907, 0.096763, 0.081258, 0.070948, 0.06257, 0.042321, 0.026888, 0.007389, -0.007317", \
            "0.179224, 0.15459, 0.141386, 0.125514, 0.114828, 0.10623, 0.08588, 0.070431, 0.05073, 0.035819", \
            "0.220288, 0.195669, 0.18191, 0.165131, 0.153872, 0.144985, 0.124016, 0.108452, 0.088477, 0.073421", \
            "0.256571, 0.231568, 0.217038, 0.199107, 0.187189, 0.177806, 0.156189, 0.140259, 0.120061, 0.104875", \
            "0.288296, 0.262904, 0.24779, 0.228839, 0.216252, 0.206362, 0.183836, 0.167546, 0.147132, 0.131849", \
            "0.33019, 0.304404, 0.288478, 0.268295, 0.254763, 0.244267, 0.220519, 0.203531, 0.182382, 0.166747", \
            "0.367533, 0.341425, 0.324883, 0.303607, 0.289269, 0.278159, 0.253246, 0.235625, 0.213746, 0.197755", \
            "0.433453, 0.406784, 0.38931, 0.366239, 0.350618, 0.338454, 0.311695, 0.292881, 0.269688, 0.253002", \
            "0.52686, 0.499522, 0.481035, 0.456145, 0.438994, 0.425572, 0.396408, 0.376175, 0.351285, 0.333346", \
            "0.607857, 0.580006, 0.560956, 0.534917, 0.516709, 0.502444, 0.471427, 0.450015, 0.423738, 0.405055" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.104027, -0.085856, -0.075899, -0.063137, -0.054084, -0.046766, -0.029569, -0.016239, 0.000467, 0.013527", \
            "-0.148828, -0.130563, -0.120361, -0.107121, -0.097819, -0.090343, -0.073037, -0.059602, -0.042709, -0.029504", \
            "-0.189514, -0.17059, -0.159797, -0.145811, -0.136068, -0.12837, -0.110798, -0.097333, -0.080304, -0.066925", \
            "-0.223503, -0.203985, -0.192592, -0.177957, -0.16784, -0.159889, -0.142058, -0.12858, -0.111576, -0.098218", \
            "-0.252902, -0.232906, -0.221019, -0.205747, -0.195191, -0.187067, -0.16879, -0.15514, -0.138078, -0.124758", \
            "-0.291468, -0.270894, -0.258341, -0.242269, -0.231247, -0.222709, -0.203783, -0.18983, -0.172498, -0.159161", \
            "-0.325345, -0.304422, -0.291431, -0.274798, -0.263286, -0.254416, -0.234893, -0.220576, -0.202979, -0.189493", \
            "-0.384369, -0.36301, -0.349441, -0.331884, -0.319736, -0.310372, -0.289995, -0.275229, -0.257162, -0.243372", \
            "-0.466783, -0.445292, -0.431227, -0.413012, -0.400412, -0.390663, -0.369502, -0.354283, -0.335688, -0.32146", \
            "-0.536998, -0.515647, -0.501577, -0.483225, -0.470508, -0.46059, -0.439175, -0.42375, -0.404981, -0.390828" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075411, 0.126288, 0.130419, 0.51636, 1.263, 2.5074");
          values ("0.098393, 0.107425, 0.124514, 0.125685, 0.21048, 0.217365, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075411, 0.126288, 0.130419, 0.51636, 1.263, 2.5074");
          values ("0.115596, 0.139745, 0.164417, 0.166169, 0.213521, 0.217365, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075411, 0.126288, 0.130419, 0.51636, 1.263, 2.5074");
          values ("0.115596, 0.139745, 0.164417, 0.166169, 0.213521, 0.217365, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
