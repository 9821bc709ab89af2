library (yagelib_tt_1p20V_25C_fresh) {
  comment : "Written by yagelib from its own ngspice runs, run 98e6b09-84fbd0bb, ageing condition fresh";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109042, 0.110666, 0.113602, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074");
          values ("0.149347, 0.147898, 0.148011, 0.149282, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.068964, 0.073244, 0.08204, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074");
          values ("0.149347, 0.147898, 0.148011, 0.149282, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109042, 0.110666, 0.113602, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074");
          values ("0.133957, 0.133054, 0.140042, 0.149282, 0.8606, 2.105, 4.179");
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
            "0.129944, 0.105774, 0.092776, 0.076858, 0.065627, 0.056194, 0.033284, 0.015217, -0.008331, -0.026957", \
            "0.174561, 0.150391, 0.137314, 0.121006, 0.109385, 0.099717, 0.07665, 0.058506, 0.034801, 0.016019", \
            "0.215583, 0.191414, 0.177791, 0.160544, 0.148376, 0.138396, 0.114705, 0.096326, 0.072465, 0.053526", \
            "0.251841, 0.22728, 0.212876, 0.194536, 0.181743, 0.171216, 0.146899, 0.128208, 0.104035, 0.085018", \
            "0.283567, 0.258616, 0.243586, 0.224309, 0.210813, 0.199895, 0.174641, 0.155559, 0.131152, 0.112056", \
            "0.325531, 0.300189, 0.284379, 0.263851, 0.249496, 0.238031, 0.211605, 0.191742, 0.166709, 0.147224", \
            "0.363042, 0.337388, 0.32103, 0.299409, 0.284351, 0.272261, 0.244819, 0.224253, 0.198517, 0.178641", \
            "0.429626, 0.403425, 0.38613, 0.362869, 0.346638, 0.333611, 0.304451, 0.282712, 0.255649, 0.235147", \
            "0.524976, 0.498071, 0.479839, 0.45478, 0.437065, 0.422944, 0.391519, 0.368374, 0.33967, 0.318153", \
            "0.608372, 0.580842, 0.561907, 0.535676, 0.516946, 0.502043, 0.468899, 0.444739, 0.414706, 0.392486" \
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
            "-0.101584, -0.083508, -0.073479, -0.060217, -0.050393, -0.042209, -0.022659, -0.007092, 0.013852, 0.031046", \
            "-0.146201, -0.128047, -0.117783, -0.104053, -0.093916, -0.085576, -0.065869, -0.050225, -0.029124, -0.011852", \
            "-0.186755, -0.167976, -0.157166, -0.142654, -0.132126, -0.12363, -0.103533, -0.087888, -0.06671, -0.049281", \
            "-0.220669, -0.201343, -0.189907, -0.174771, -0.163931, -0.1552, -0.134868, -0.119146, -0.098045, -0.080617", \
            "-0.250051, -0.230256, -0.218352, -0.202668, -0.191516, -0.182473, -0.16175, -0.145872, -0.124693, -0.107343", \
            "-0.288656, -0.268392, -0.255941, -0.239554, -0.227855, -0.2185, -0.197152, -0.180961, -0.159548, -0.14212", \
            "-0.322808, -0.302231, -0.28939, -0.272456, -0.260366, -0.250776, -0.228804, -0.2123, -0.190653, -0.173068", \
            "-0.382517, -0.361707, -0.348318, -0.330759, -0.318201, -0.308142, -0.285544, -0.268494, -0.246378, -0.228559", \
            "-0.466877, -0.446066, -0.432365, -0.414338, -0.401466, -0.391174, -0.367873, -0.350509, -0.327925, -0.309871", \
            "-0.539674, -0.519019, -0.505318, -0.487291, -0.474342, -0.463971, -0.440592, -0.423072, -0.400409, -0.382434" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074");
          values ("0.113175, 0.136944, 0.161376, 0.21048, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074");
          values ("0.096613, 0.10546, 0.122548, 0.21048, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074");
          values ("0.113175, 0.136944, 0.161376, 0.21048, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.082775, 0.086207, 0.091946, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074");
          values ("0.147089, 0.14556, 0.145917, 0.147662, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.061212, 0.067457, 0.07718, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074");
          values ("0.147089, 0.14556, 0.145917, 0.147662, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.082775, 0.086207, 0.091946, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074");
          values ("0.136229, 0.134701, 0.14037, 0.147662, 0.8606, 2.105, 4.179");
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
            "0.132385, 0.107178, 0.093611, 0.077336, 0.065906, 0.056506, 0.033777, 0.015579, -0.008424, -0.027348", \
            "0.177002, 0.151794, 0.138149, 0.121484, 0.109741, 0.100107, 0.077144, 0.058867, 0.034709, 0.015628", \
            "0.217947, 0.192896, 0.178625, 0.161101, 0.148811, 0.138787, 0.115276, 0.096843, 0.07245, 0.053214", \
            "0.254204, 0.228684, 0.213711, 0.195093, 0.1821, 0.171685, 0.147549, 0.128804, 0.104176, 0.084784", \
            "0.285618, 0.259863, 0.244343, 0.224709, 0.211169, 0.200364, 0.175447, 0.156311, 0.131449, 0.111822", \
            "0.327035, 0.301046, 0.284745, 0.264017, 0.249618, 0.238265, 0.212411, 0.192728, 0.167163, 0.147224", \
            "0.364077, 0.337776, 0.320928, 0.299263, 0.28416, 0.272339, 0.245625, 0.225396, 0.199206, 0.178875", \
            "0.429646, 0.402876, 0.385168, 0.362019, 0.345901, 0.33322, 0.305022, 0.284011, 0.256884, 0.235772", \
            "0.523224, 0.495907, 0.47734, 0.45255, 0.435182, 0.421564, 0.391725, 0.369777, 0.341634, 0.319663", \
            "0.604771, 0.576908, 0.557794, 0.531988, 0.513761, 0.499596, 0.468507, 0.446012, 0.417322, 0.394804" \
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
            "-0.09926, -0.081475, -0.07158, -0.058196, -0.048328, -0.040022, -0.020261, -0.004563, 0.016444, 0.033546", \
            "-0.143877, -0.126013, -0.115884, -0.102031, -0.091851, -0.083389, -0.063472, -0.047773, -0.02661, -0.009352", \
            "-0.184353, -0.165864, -0.15511, -0.140554, -0.129983, -0.121287, -0.101135, -0.085359, -0.064117, -0.046703", \
            "-0.218032, -0.198918, -0.187695, -0.172515, -0.161553, -0.1527, -0.132314, -0.116538, -0.095374, -0.077961", \
            "-0.24718, -0.227676, -0.215906, -0.200178, -0.188904, -0.179817, -0.158962, -0.143108, -0.121944, -0.104609", \
            "-0.285433, -0.265382, -0.253143, -0.236791, -0.225048, -0.21557, -0.194169, -0.177924, -0.156604, -0.13919", \
            "-0.319233, -0.298948, -0.28624, -0.269419, -0.257285, -0.247651, -0.225703, -0.209146, -0.187513, -0.170021", \
            "-0.378318, -0.35772, -0.344543, -0.327097, -0.314651, -0.304626, -0.281975, -0.265027, -0.243004, -0.225278", \
            "-0.461714, -0.441038, -0.427549, -0.40979, -0.397031, -0.386772, -0.36373, -0.34647, -0.324134, -0.306252", \
            "-0.533704, -0.513027, -0.499539, -0.48178, -0.469099, -0.458918, -0.435798, -0.418538, -0.396202, -0.378398" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074");
          values ("0.110321, 0.120678, 0.131191, 0.152691, 0.206343, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074");
          values ("0.081415, 0.086147, 0.09291, 0.111207, 0.206343, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074");
          values ("0.110321, 0.120678, 0.131191, 0.152691, 0.206343, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
