library (yagelib_tt_1p20V_25C_reset_idle_36mv) {
  comment : "Written by yagelib from its own ngspice runs, run 34f5e70-08dac12e, ageing condition reset_idle_36mv";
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
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047068, 0.060539, 0.062177, 0.51636, 1.263, 2.5074");
          values ("0.062267, 0.06819, 0.077913, 0.078447, 0.100898, 0.103628, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088519, 0.088597, 0.094874, 0.51636, 1.263, 2.5074");
          values ("0.154064, 0.153119, 0.153875, 0.155588, 0.155619, 0.158123, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047068, 0.060539, 0.062177, 0.51636, 1.263, 2.5074");
          values ("0.085326, 0.088408, 0.093645, 0.094123, 0.102598, 0.103628, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088519, 0.088597, 0.094874, 0.51636, 1.263, 2.5074");
          values ("0.142242, 0.14112, 0.146789, 0.147532, 0.147662, 0.158123, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047068, 0.060539, 0.062177, 0.51636, 1.263, 2.5074");
          values ("0.085326, 0.088408, 0.093645, 0.094123, 0.102598, 0.103628, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088519, 0.088597, 0.094874, 0.51636, 1.263, 2.5074");
          values ("0.154064, 0.153119, 0.153875, 0.155588, 0.155619, 0.158123, 0.8606, 2.105, 4.179");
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
            "0.135915, 0.11039, 0.096914, 0.081684, 0.071964, 0.064518, 0.047498, 0.035362, 0.022057, 0.013965", \
            "0.180429, 0.154923, 0.141381, 0.125777, 0.115756, 0.108092, 0.090923, 0.078805, 0.065351, 0.05707", \
            "0.221321, 0.195981, 0.181897, 0.165335, 0.154769, 0.146766, 0.12905, 0.116855, 0.103177, 0.094712", \
            "0.257555, 0.23175, 0.216912, 0.199256, 0.187997, 0.179555, 0.161257, 0.148745, 0.134898, 0.12627", \
            "0.288956, 0.262917, 0.247507, 0.228882, 0.216983, 0.208093, 0.188963, 0.176183, 0.16208, 0.153341", \
            "0.330346, 0.304065, 0.287862, 0.268062, 0.25533, 0.245806, 0.225699, 0.212325, 0.197557, 0.188525", \
            "0.367319, 0.340716, 0.323909, 0.303135, 0.289629, 0.279558, 0.258453, 0.244644, 0.229306, 0.219899", \
            "0.432548, 0.40546, 0.387813, 0.365378, 0.350672, 0.339615, 0.316974, 0.302341, 0.286142, 0.276055", \
            "0.525011, 0.497401, 0.478835, 0.454746, 0.438538, 0.426415, 0.401923, 0.386484, 0.36929, 0.358391", \
            "0.605311, 0.577227, 0.558124, 0.532941, 0.515868, 0.503056, 0.477213, 0.460978, 0.443234, 0.431822" \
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
            "-0.100947, -0.083356, -0.073859, -0.061754, -0.053366, -0.046862, -0.032591, -0.022826, -0.012503, -0.006161", \
            "-0.145506, -0.127831, -0.1181, -0.105449, -0.096873, -0.09026, -0.075913, -0.066127, -0.055655, -0.049122", \
            "-0.185941, -0.167615, -0.157248, -0.143975, -0.13503, -0.128133, -0.113594, -0.103802, -0.093183, -0.08661", \
            "-0.219581, -0.200603, -0.189709, -0.175824, -0.166496, -0.159469, -0.14474, -0.134921, -0.124293, -0.117828", \
            "-0.248679, -0.229267, -0.217861, -0.203326, -0.193698, -0.186395, -0.171257, -0.161364, -0.150772, -0.144353", \
            "-0.286827, -0.266869, -0.254871, -0.239598, -0.229423, -0.221845, -0.206148, -0.195915, -0.185109, -0.17867", \
            "-0.320462, -0.300139, -0.287719, -0.2719, -0.261325, -0.253428, -0.237181, -0.226628, -0.215544, -0.209135", \
            "-0.379209, -0.358433, -0.345373, -0.328769, -0.317656, -0.309334, -0.292362, -0.281376, -0.269912, -0.263219", \
            "-0.461808, -0.440773, -0.427253, -0.410053, -0.398574, -0.38986, -0.372375, -0.360976, -0.348997, -0.34189", \
            "-0.532205, -0.511261, -0.497665, -0.480385, -0.468886, -0.460164, -0.442468, -0.430988, -0.418953, -0.41201" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.067937, 0.123806, 0.126267, 0.51636, 1.263, 2.5074");
          values ("0.082434, 0.087178, 0.094009, 0.112306, 0.113228, 0.206343, 0.210445, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.067937, 0.123806, 0.126267, 0.51636, 1.263, 2.5074");
          values ("0.111832, 0.122324, 0.132929, 0.154479, 0.155619, 0.208132, 0.210445, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.067937, 0.123806, 0.126267, 0.51636, 1.263, 2.5074");
          values ("0.111832, 0.122324, 0.132929, 0.154479, 0.155619, 0.208132, 0.210445, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
