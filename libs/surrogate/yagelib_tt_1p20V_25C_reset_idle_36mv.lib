library (yagelib_tt_1p20V_25C_reset_idle_36mv) {
  comment : "Written by yagelib from its own ngspice runs, run 703630b-aa656da5, ageing condition reset_idle_36mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.050152, 0.073858, 0.076117, 0.51636, 1.263, 2.5074");
          values ("0.070494, 0.074257, 0.083053, 0.083587, 0.123097, 0.126862, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.088089, 0.089569, 0.095195, 0.51636, 1.263, 2.5074");
          values ("0.156412, 0.155532, 0.156099, 0.15703, 0.157369, 0.158659, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.050152, 0.073858, 0.076117, 0.51636, 1.263, 2.5074");
          values ("0.112463, 0.113744, 0.116497, 0.116855, 0.125992, 0.126862, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.088089, 0.089569, 0.095195, 0.51636, 1.263, 2.5074");
          values ("0.139537, 0.13896, 0.145947, 0.146815, 0.149282, 0.158658, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.050152, 0.073858, 0.076117, 0.51636, 1.263, 2.5074");
          values ("0.112463, 0.113744, 0.116497, 0.116855, 0.125992, 0.126862, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.088089, 0.089569, 0.095195, 0.51636, 1.263, 2.5074");
          values ("0.156412, 0.155532, 0.156099, 0.15703, 0.157369, 0.158659, 0.8606, 2.105, 4.179");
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
            "0.133027, 0.108608, 0.09575, 0.080944, 0.071466, 0.064018, 0.046844, 0.034718, 0.021798, 0.01396", \
            "0.177543, 0.153141, 0.140219, 0.125043, 0.115191, 0.107528, 0.090287, 0.078175, 0.065072, 0.057055", \
            "0.218498, 0.194105, 0.180626, 0.164537, 0.154113, 0.146166, 0.128333, 0.116134, 0.102771, 0.09463", \
            "0.254707, 0.229925, 0.215669, 0.198424, 0.187341, 0.178901, 0.160445, 0.147903, 0.134326, 0.126074", \
            "0.286392, 0.261216, 0.246371, 0.2281, 0.216346, 0.207401, 0.188057, 0.175176, 0.161389, 0.153054", \
            "0.328289, 0.302709, 0.287045, 0.267532, 0.254829, 0.245279, 0.224735, 0.211183, 0.196664, 0.187993", \
            "0.365702, 0.339791, 0.323503, 0.302885, 0.289371, 0.279206, 0.257514, 0.24335, 0.2281, 0.219082", \
            "0.431938, 0.405449, 0.388214, 0.365776, 0.350962, 0.339737, 0.316215, 0.300888, 0.284314, 0.274605", \
            "0.52623, 0.499046, 0.480773, 0.456475, 0.440099, 0.427594, 0.401662, 0.384949, 0.366662, 0.355663", \
            "0.608251, 0.580536, 0.561683, 0.5362, 0.518736, 0.505363, 0.477556, 0.459695, 0.440021, 0.428189" \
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
            "-0.103351, -0.085431, -0.075769, -0.063711, -0.055497, -0.049128, -0.035207, -0.025482, -0.015211, -0.008775", \
            "-0.147947, -0.129938, -0.120035, -0.107512, -0.099063, -0.092551, -0.078568, -0.068774, -0.058355, -0.051821", \
            "-0.188474, -0.169809, -0.159319, -0.14606, -0.137183, -0.130463, -0.116254, -0.106462, -0.095937, -0.089271", \
            "-0.222347, -0.203092, -0.192006, -0.178108, -0.168867, -0.161905, -0.147472, -0.137692, -0.127215, -0.120608", \
            "-0.251674, -0.231944, -0.220367, -0.205839, -0.196169, -0.189044, -0.174195, -0.164264, -0.153745, -0.147207", \
            "-0.290209, -0.269904, -0.257667, -0.242349, -0.232224, -0.224697, -0.209232, -0.199021, -0.188248, -0.181731", \
            "-0.324144, -0.303493, -0.29082, -0.27495, -0.264343, -0.256492, -0.240455, -0.229893, -0.21886, -0.212224", \
            "-0.38351, -0.362427, -0.349181, -0.332396, -0.321164, -0.312829, -0.295961, -0.284958, -0.273445, -0.266541", \
            "-0.46694, -0.445732, -0.431995, -0.41456, -0.402881, -0.394165, -0.376511, -0.36504, -0.352962, -0.345628", \
            "-0.538299, -0.517239, -0.503503, -0.485937, -0.474143, -0.465258, -0.447341, -0.43566, -0.423397, -0.416093" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.074597, 0.126288, 0.128862, 0.51636, 1.263, 2.5074");
          values ("0.097614, 0.106575, 0.123664, 0.124328, 0.21048, 0.21477, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.074597, 0.126288, 0.128862, 0.51636, 1.263, 2.5074");
          values ("0.114663, 0.138701, 0.163271, 0.164265, 0.212374, 0.21477, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.074597, 0.126288, 0.128862, 0.51636, 1.263, 2.5074");
          values ("0.114663, 0.138701, 0.163271, 0.164265, 0.212374, 0.21477, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
