library (yagelib_tt_1p20V_25C_reset_idle_69mv) {
  comment : "Written by yagelib from its own ngspice runs, run 187f356-08dac12e, ageing condition reset_idle_69mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.051063, 0.073858, 0.07868, 0.51636, 1.263, 2.5074");
          values ("0.071914, 0.075252, 0.084049, 0.085105, 0.123097, 0.131133, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092144, 0.100837, 0.51636, 1.263, 2.5074");
          values ("0.163687, 0.163268, 0.164209, 0.16548, 0.16607, 0.168062, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051063, 0.073858, 0.07868, 0.51636, 1.263, 2.5074");
          values ("0.116389, 0.117352, 0.119781, 0.12049, 0.129275, 0.131134, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092144, 0.100837, 0.51636, 1.263, 2.5074");
          values ("0.145073, 0.144852, 0.151839, 0.153024, 0.153574, 0.168062, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051063, 0.073858, 0.07868, 0.51636, 1.263, 2.5074");
          values ("0.116389, 0.117352, 0.119781, 0.12049, 0.129275, 0.131134, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092144, 0.100837, 0.51636, 1.263, 2.5074");
          values ("0.163687, 0.163268, 0.164209, 0.16548, 0.16607, 0.168062, 0.8606, 2.105, 4.179");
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
            "0.136003, 0.111635, 0.09896, 0.084887, 0.076558, 0.070579, 0.058761, 0.052072, 0.048385, 0.050283", \
            "0.180493, 0.156131, 0.143384, 0.128929, 0.120225, 0.114035, 0.102185, 0.095554, 0.091738, 0.093495", \
            "0.221412, 0.197048, 0.183734, 0.168354, 0.159072, 0.1526, 0.140183, 0.133498, 0.129468, 0.131138", \
            "0.257575, 0.23281, 0.21871, 0.202161, 0.192213, 0.185245, 0.172218, 0.165215, 0.16101, 0.162602", \
            "0.289204, 0.264034, 0.249335, 0.231746, 0.221117, 0.213639, 0.199727, 0.1924, 0.188017, 0.189556", \
            "0.330999, 0.305408, 0.289876, 0.27102, 0.259424, 0.251329, 0.236204, 0.228215, 0.223132, 0.224375", \
            "0.368288, 0.342352, 0.326181, 0.306193, 0.293764, 0.285035, 0.268729, 0.260122, 0.254325, 0.25525", \
            "0.434205, 0.407661, 0.390514, 0.368651, 0.354869, 0.34503, 0.326783, 0.316967, 0.309849, 0.310106", \
            "0.527685, 0.500412, 0.482191, 0.458383, 0.442944, 0.43173, 0.410829, 0.399525, 0.390666, 0.389567", \
            "0.608422, 0.580619, 0.561809, 0.536777, 0.520192, 0.508041, 0.4851, 0.472639, 0.462433, 0.460321" \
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
            "-0.104965, -0.087375, -0.078104, -0.066966, -0.059899, -0.054895, -0.046006, -0.041661, -0.040555, -0.043828", \
            "-0.149511, -0.131824, -0.122305, -0.11069, -0.10338, -0.098232, -0.089302, -0.084937, -0.083749, -0.086982", \
            "-0.189983, -0.17163, -0.161516, -0.14915, -0.141402, -0.13604, -0.126896, -0.12257, -0.121328, -0.124469", \
            "-0.223797, -0.204843, -0.194122, -0.181099, -0.172974, -0.167361, -0.157993, -0.153708, -0.152552, -0.155779", \
            "-0.253061, -0.233619, -0.222395, -0.208722, -0.20015, -0.194362, -0.184566, -0.180149, -0.17898, -0.182291", \
            "-0.291496, -0.271458, -0.259553, -0.245051, -0.235992, -0.229775, -0.219327, -0.214642, -0.213243, -0.216584", \
            "-0.325321, -0.304913, -0.292548, -0.277449, -0.267868, -0.261293, -0.250211, -0.245171, -0.243524, -0.246743", \
            "-0.384429, -0.363531, -0.350538, -0.334417, -0.324109, -0.316961, -0.304868, -0.299339, -0.297216, -0.300159", \
            "-0.467189, -0.446069, -0.432486, -0.415521, -0.404581, -0.396879, -0.383629, -0.377516, -0.374854, -0.377359", \
            "-0.537354, -0.516324, -0.502685, -0.485472, -0.474305, -0.466329, -0.452604, -0.446268, -0.443477, -0.445856" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075571, 0.126288, 0.131343, 0.51636, 1.263, 2.5074");
          values ("0.098506, 0.107593, 0.124682, 0.125952, 0.21048, 0.218905, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075571, 0.126288, 0.131343, 0.51636, 1.263, 2.5074");
          values ("0.116173, 0.140374, 0.165097, 0.166997, 0.2142, 0.218905, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075571, 0.126288, 0.131343, 0.51636, 1.263, 2.5074");
          values ("0.116173, 0.140374, 0.165097, 0.166997, 0.2142, 0.218905, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.047797, 0.060539, 0.063963, 0.51636, 1.263, 2.5074");
          values ("0.063319, 0.068893, 0.078616, 0.079662, 0.100898, 0.106605, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092755, 0.101152, 0.51636, 1.263, 2.5074");
          values ("0.16122, 0.160743, 0.161835, 0.16358, 0.165238, 0.168587, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047797, 0.060539, 0.063963, 0.51636, 1.263, 2.5074");
          values ("0.087907, 0.090694, 0.095498, 0.096434, 0.10445, 0.106605, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092755, 0.101152, 0.51636, 1.263, 2.5074");
          values ("0.148245, 0.147448, 0.153117, 0.153873, 0.154592, 0.168587, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047797, 0.060539, 0.063963, 0.51636, 1.263, 2.5074");
          values ("0.087907, 0.090694, 0.095498, 0.096434, 0.10445, 0.106605, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092755, 0.101152, 0.51636, 1.263, 2.5074");
          values ("0.16122, 0.160743, 0.161835, 0.16358, 0.165238, 0.168587, 0.8606, 2.105, 4.179");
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
            "0.139389, 0.113842, 0.100482, 0.085878, 0.077233, 0.071215, 0.059558, 0.052912, 0.048988, 0.050712", \
            "0.183863, 0.158327, 0.144896, 0.12991, 0.120963, 0.114729, 0.102952, 0.096381, 0.0924, 0.093962", \
            "0.224715, 0.199336, 0.185357, 0.169402, 0.159904, 0.153329, 0.14102, 0.134415, 0.130288, 0.131695", \
            "0.260906, 0.235054, 0.220312, 0.203251, 0.19305, 0.186031, 0.17314, 0.166249, 0.162017, 0.163289", \
            "0.292263, 0.266166, 0.250843, 0.232798, 0.221945, 0.214468, 0.200735, 0.193593, 0.189157, 0.190346", \
            "0.333577, 0.307223, 0.291092, 0.271845, 0.260136, 0.252004, 0.237256, 0.229528, 0.224482, 0.22542", \
            "0.370458, 0.343765, 0.327016, 0.306766, 0.294255, 0.28555, 0.269743, 0.261567, 0.255985, 0.256589", \
            "0.435437, 0.408229, 0.390608, 0.368634, 0.354859, 0.345103, 0.327597, 0.318527, 0.312102, 0.312109", \
            "0.527185, 0.499416, 0.480834, 0.457114, 0.441733, 0.430801, 0.411138, 0.401107, 0.393676, 0.393005", \
            "0.60627, 0.578017, 0.558885, 0.534026, 0.517722, 0.506031, 0.484824, 0.473951, 0.466067, 0.465007" \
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
            "-0.102627, -0.085284, -0.076112, -0.064926, -0.057737, -0.052621, -0.043525, -0.039083, -0.037709, -0.041227", \
            "-0.146985, -0.129517, -0.120108, -0.108448, -0.101146, -0.095947, -0.086788, -0.082395, -0.080988, -0.084315", \
            "-0.187197, -0.169045, -0.158996, -0.146767, -0.139178, -0.133753, -0.124385, -0.120026, -0.118566, -0.121759", \
            "-0.2208, -0.201982, -0.19139, -0.178521, -0.170562, -0.165034, -0.155428, -0.151071, -0.149647, -0.152841", \
            "-0.249975, -0.230724, -0.219601, -0.206012, -0.197696, -0.191865, -0.181789, -0.177381, -0.17603, -0.179217", \
            "-0.288118, -0.268322, -0.256586, -0.24216, -0.233183, -0.226995, -0.216319, -0.211567, -0.210153, -0.213292", \
            "-0.321594, -0.30141, -0.289223, -0.274166, -0.264693, -0.258137, -0.24693, -0.24183, -0.240246, -0.243411", \
            "-0.379899, -0.359194, -0.346305, -0.33038, -0.320322, -0.313306, -0.30117, -0.295689, -0.293507, -0.296586", \
            "-0.461628, -0.440647, -0.427258, -0.410536, -0.39983, -0.392241, -0.379485, -0.373408, -0.370741, -0.373416", \
            "-0.530914, -0.509941, -0.496382, -0.47947, -0.468775, -0.461159, -0.447675, -0.441529, -0.438919, -0.441437" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069018, 0.123806, 0.128595, 0.51636, 1.263, 2.5074");
          values ("0.083362, 0.088137, 0.094989, 0.113285, 0.11503, 0.206343, 0.214325, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069018, 0.123806, 0.128595, 0.51636, 1.263, 2.5074");
          values ("0.113287, 0.123845, 0.134511, 0.156171, 0.158328, 0.209824, 0.214325, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069018, 0.123806, 0.128595, 0.51636, 1.263, 2.5074");
          values ("0.113287, 0.123845, 0.134511, 0.156171, 0.158328, 0.209824, 0.214325, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
