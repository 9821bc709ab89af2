library (yagelib_tt_1p20V_25C_fresh) {
  comment : "Written by yagelib from its own ngspice runs, run de4018f-84fbd0bb, ageing condition fresh";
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
          values ("0.109042, 0.110665, 0.113626, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074");
          values ("0.149347, 0.147956, 0.148056, 0.149282, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.068964, 0.073261, 0.08204, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074");
          values ("0.149347, 0.147956, 0.148056, 0.149282, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109042, 0.110665, 0.113626, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074");
          values ("0.133957, 0.133045, 0.140042, 0.149282, 0.8606, 2.105, 4.179");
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
            "0.129944, 0.105739, 0.092785, 0.076876, 0.065577, 0.056152, 0.03327, 0.015231, -0.008363, -0.026956", \
            "0.174561, 0.150388, 0.13731, 0.120995, 0.109369, 0.099774, 0.076647, 0.05852, 0.03478, 0.015962", \
            "0.215585, 0.191444, 0.177772, 0.160583, 0.148395, 0.138395, 0.114711, 0.09634, 0.072454, 0.053567", \
            "0.251843, 0.227284, 0.212882, 0.194547, 0.181719, 0.171235, 0.146877, 0.128145, 0.104073, 0.085079", \
            "0.283569, 0.258672, 0.243618, 0.224291, 0.210823, 0.199856, 0.174669, 0.155575, 0.131161, 0.11206", \
            "0.325498, 0.300197, 0.284428, 0.263905, 0.249515, 0.238015, 0.211597, 0.191742, 0.166684, 0.14725", \
            "0.363052, 0.337426, 0.32102, 0.299457, 0.2843, 0.272268, 0.244776, 0.224315, 0.198456, 0.178691", \
            "0.429565, 0.403447, 0.386078, 0.362904, 0.346605, 0.333586, 0.304415, 0.282743, 0.255673, 0.235165", \
            "0.524979, 0.498094, 0.479802, 0.454782, 0.437067, 0.422945, 0.391508, 0.368352, 0.339641, 0.318196", \
            "0.608361, 0.580827, 0.561886, 0.535723, 0.516982, 0.501991, 0.468913, 0.444742, 0.414703, 0.392476" \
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
            "-0.101584, -0.083464, -0.073469, -0.060197, -0.05044, -0.042246, -0.022625, -0.007067, 0.013851, 0.031019", \
            "-0.146202, -0.127998, -0.117764, -0.104013, -0.093934, -0.085574, -0.065826, -0.050219, -0.029165, -0.01186", \
            "-0.186757, -0.167962, -0.157137, -0.142673, -0.132194, -0.12359, -0.103559, -0.087903, -0.066712, -0.04927", \
            "-0.220671, -0.201315, -0.189928, -0.17481, -0.16395, -0.1552, -0.134846, -0.11918, -0.098048, -0.080587", \
            "-0.250054, -0.230215, -0.218344, -0.202728, -0.191487, -0.182434, -0.161758, -0.145927, -0.124696, -0.107372", \
            "-0.288682, -0.26834, -0.255966, -0.239579, -0.227879, -0.218523, -0.197154, -0.180941, -0.159555, -0.142074", \
            "-0.322778, -0.302246, -0.28937, -0.272523, -0.260364, -0.250706, -0.228799, -0.212362, -0.190663, -0.173027", \
            "-0.382534, -0.361699, -0.348364, -0.330756, -0.318226, -0.308196, -0.285528, -0.268485, -0.246395, -0.228525", \
            "-0.46688, -0.44601, -0.432328, -0.41434, -0.401507, -0.391174, -0.367901, -0.350487, -0.327948, -0.309862", \
            "-0.539663, -0.518994, -0.505356, -0.487299, -0.474398, -0.463997, -0.440587, -0.423114, -0.400438, -0.38245" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074");
          values ("0.113175, 0.136907, 0.161403, 0.21048, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074");
          values ("0.096613, 0.105429, 0.122548, 0.21048, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074");
          values ("0.113175, 0.136907, 0.161403, 0.21048, 0.8606, 2.105, 4.179");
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
          values ("0.082775, 0.086271, 0.091984, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074");
          values ("0.147089, 0.145602, 0.145988, 0.147662, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!D";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.061212, 0.067483, 0.07718, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074");
          values ("0.147089, 0.145602, 0.145988, 0.147662, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.082775, 0.086271, 0.091984, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074");
          values ("0.136229, 0.134754, 0.14037, 0.147662, 0.8606, 2.105, 4.179");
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
            "0.132385, 0.107218, 0.093614, 0.077343, 0.065915, 0.056519, 0.033759, 0.015531, -0.008391, -0.027313", \
            "0.176974, 0.151846, 0.138124, 0.121462, 0.109722, 0.10017, 0.077127, 0.05885, 0.034684, 0.015596", \
            "0.217969, 0.192841, 0.178651, 0.161051, 0.148764, 0.138821, 0.115339, 0.096857, 0.072446, 0.053193", \
            "0.254198, 0.22866, 0.213747, 0.195093, 0.182142, 0.171691, 0.147574, 0.12877, 0.104193, 0.084773", \
            "0.285583, 0.25987, 0.244312, 0.22476, 0.211144, 0.200342, 0.175434, 0.156307, 0.131409, 0.111823", \
            "0.327024, 0.301039, 0.284742, 0.264022, 0.249631, 0.238286, 0.212382, 0.192728, 0.167205, 0.147228", \
            "0.364089, 0.337755, 0.320953, 0.299222, 0.284211, 0.272324, 0.24558, 0.225399, 0.199251, 0.178883", \
            "0.429626, 0.402868, 0.385172, 0.361967, 0.345871, 0.333213, 0.305024, 0.284022, 0.256858, 0.235788", \
            "0.523217, 0.495897, 0.477326, 0.45253, 0.435155, 0.42153, 0.391681, 0.3698, 0.34164, 0.319652", \
            "0.604776, 0.576894, 0.557763, 0.531999, 0.513814, 0.499535, 0.468494, 0.446047, 0.417359, 0.394766" \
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
            "-0.09926, -0.081505, -0.071563, -0.058241, -0.048278, -0.040034, -0.020185, -0.004554, 0.016379, 0.033563", \
            "-0.143907, -0.126062, -0.115873, -0.102058, -0.091797, -0.083412, -0.063445, -0.047776, -0.026627, -0.009307", \
            "-0.184336, -0.165893, -0.155106, -0.140563, -0.129926, -0.121321, -0.101081, -0.085372, -0.064165, -0.046708", \
            "-0.218046, -0.198955, -0.187678, -0.172466, -0.16159, -0.152667, -0.13231, -0.116484, -0.095375, -0.078016", \
            "-0.247224, -0.227643, -0.215875, -0.20015, -0.188879, -0.179795, -0.159008, -0.143065, -0.121897, -0.104635", \
            "-0.285432, -0.265443, -0.253111, -0.236727, -0.225031, -0.215601, -0.19415, -0.177933, -0.15658, -0.139211", \
            "-0.319265, -0.298947, -0.286285, -0.269398, -0.257277, -0.247656, -0.225698, -0.209208, -0.187512, -0.170036", \
            "-0.378337, -0.357711, -0.344586, -0.327084, -0.31466, -0.30458, -0.281996, -0.265038, -0.242971, -0.22528", \
            "-0.4617, -0.44105, -0.427587, -0.409724, -0.397017, -0.38681, -0.363758, -0.346486, -0.324088, -0.306299", \
            "-0.533656, -0.51306, -0.499494, -0.481739, -0.469061, -0.458883, -0.435831, -0.41856, -0.396142, -0.378411" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074");
          values ("0.110321, 0.12066, 0.131154, 0.15267, 0.206343, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074");
          values ("0.081415, 0.086098, 0.092969, 0.111207, 0.206343, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074");
          values ("0.110321, 0.12066, 0.131154, 0.15267, 0.206343, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
