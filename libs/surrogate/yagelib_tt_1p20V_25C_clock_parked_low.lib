library (yagelib_tt_1p20V_25C_clock_parked_low) {
  comment : "Written by yagelib from its own ngspice runs, run 34f5e70-08dac12e, ageing condition clock_parked_low";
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
          index_1 ("0.0186, 0.033912, 0.048646, 0.049224, 0.073621, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.068217, 0.072613, 0.081077, 0.08204, 0.122702, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.09289, 0.102511, 0.51636, 1.263, 2.5074");
          values ("0.165927, 0.165595, 0.166615, 0.167886, 0.168647, 0.170852, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.048646, 0.049224, 0.073621, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109727, 0.110772, 0.113201, 0.113299, 0.122702, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.09289, 0.102511, 0.51636, 1.263, 2.5074");
          values ("0.14621, 0.145936, 0.152923, 0.154107, 0.154817, 0.170852, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.048646, 0.049224, 0.073621, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109727, 0.110772, 0.113201, 0.113299, 0.122702, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.09289, 0.102511, 0.51636, 1.263, 2.5074");
          values ("0.165927, 0.165595, 0.166615, 0.167886, 0.168647, 0.170852, 0.8606, 2.105, 4.179");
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
            "0.136594, 0.112154, 0.099416, 0.085227, 0.076797, 0.070728, 0.058764, 0.052273, 0.049517, 0.052322", \
            "0.181086, 0.156653, 0.14384, 0.129268, 0.120458, 0.114174, 0.10217, 0.095736, 0.092856, 0.095529", \
            "0.222023, 0.197586, 0.184205, 0.168704, 0.159312, 0.152742, 0.140159, 0.133669, 0.130577, 0.133169", \
            "0.258218, 0.233379, 0.21921, 0.202535, 0.192471, 0.185399, 0.172196, 0.165383, 0.162113, 0.164633", \
            "0.289893, 0.264646, 0.249876, 0.232154, 0.221404, 0.213816, 0.199714, 0.192572, 0.18912, 0.19159", \
            "0.331775, 0.306104, 0.290496, 0.271497, 0.25977, 0.251556, 0.236221, 0.228406, 0.224246, 0.226424", \
            "0.369172, 0.34315, 0.326898, 0.306757, 0.294187, 0.28533, 0.268793, 0.260347, 0.255464, 0.257329", \
            "0.435348, 0.408708, 0.391469, 0.369432, 0.355489, 0.345504, 0.326988, 0.317305, 0.311079, 0.312294", \
            "0.529353, 0.501966, 0.483636, 0.459622, 0.443995, 0.432612, 0.411386, 0.400154, 0.392141, 0.392051", \
            "0.610703, 0.582767, 0.563831, 0.538562, 0.521762, 0.509419, 0.486076, 0.47358, 0.464136, 0.463074" \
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
            "-0.105631, -0.087967, -0.078649, -0.067526, -0.060531, -0.055613, -0.046921, -0.042964, -0.04273, -0.04689", \
            "-0.150185, -0.132419, -0.122852, -0.111251, -0.104017, -0.098959, -0.090244, -0.086277, -0.085965, -0.090066", \
            "-0.190676, -0.172241, -0.162074, -0.149721, -0.14205, -0.136781, -0.127866, -0.123947, -0.123591, -0.127592", \
            "-0.224518, -0.205477, -0.194701, -0.181687, -0.173639, -0.168123, -0.158995, -0.155125, -0.154867, -0.158955", \
            "-0.253817, -0.234284, -0.223003, -0.209335, -0.200841, -0.195151, -0.185607, -0.181611, -0.181351, -0.185533", \
            "-0.292315, -0.27218, -0.260214, -0.245713, -0.236732, -0.230618, -0.22044, -0.216185, -0.215712, -0.219944", \
            "-0.326213, -0.305703, -0.293274, -0.278174, -0.268673, -0.262205, -0.251414, -0.246814, -0.246108, -0.25024", \
            "-0.385485, -0.364482, -0.351421, -0.335303, -0.325088, -0.318066, -0.306321, -0.301254, -0.300082, -0.303963", \
            "-0.468569, -0.447348, -0.433707, -0.416772, -0.405964, -0.398434, -0.38566, -0.380041, -0.378286, -0.381698", \
            "-0.539145, -0.518014, -0.504318, -0.487143, -0.47612, -0.468335, -0.455131, -0.449262, -0.447331, -0.450649" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075288, 0.126288, 0.130756, 0.51636, 1.263, 2.5074");
          values ("0.098247, 0.107297, 0.124386, 0.12548, 0.21048, 0.217927, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075288, 0.126288, 0.130756, 0.51636, 1.263, 2.5074");
          values ("0.115827, 0.139986, 0.164665, 0.166302, 0.213768, 0.217927, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075288, 0.126288, 0.130756, 0.51636, 1.263, 2.5074");
          values ("0.115827, 0.139986, 0.164665, 0.166302, 0.213768, 0.217927, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.045738, 0.046308, 0.060269, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.060332, 0.066907, 0.07623, 0.07718, 0.100448, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.093044, 0.103065, 0.51636, 1.263, 2.5074");
          values ("0.163442, 0.163051, 0.16426, 0.166005, 0.167778, 0.171775, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.045738, 0.046308, 0.060269, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.083097, 0.086237, 0.091442, 0.091665, 0.100448, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.093044, 0.103065, 0.51636, 1.263, 2.5074");
          values ("0.148666, 0.147881, 0.15355, 0.154305, 0.155074, 0.171775, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.045738, 0.046308, 0.060269, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.083097, 0.086237, 0.091442, 0.091665, 0.100448, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.093044, 0.103065, 0.51636, 1.263, 2.5074");
          values ("0.163442, 0.163051, 0.16426, 0.166005, 0.167778, 0.171775, 0.8606, 2.105, 4.179");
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
            "0.139482, 0.113892, 0.100501, 0.085848, 0.07716, 0.071092, 0.059294, 0.052789, 0.049703, 0.052483", \
            "0.183935, 0.158354, 0.14489, 0.129855, 0.120865, 0.114584, 0.102681, 0.096252, 0.093083, 0.095692", \
            "0.224776, 0.199351, 0.185337, 0.169331, 0.159791, 0.153171, 0.14075, 0.13429, 0.130952, 0.133394", \
            "0.260967, 0.235067, 0.220288, 0.203175, 0.192931, 0.18587, 0.172881, 0.166138, 0.162676, 0.164968", \
            "0.292334, 0.266187, 0.250826, 0.232725, 0.22183, 0.214311, 0.200493, 0.193507, 0.189823, 0.192018", \
            "0.33368, 0.307274, 0.291102, 0.271795, 0.260041, 0.251871, 0.237058, 0.229496, 0.225185, 0.227102", \
            "0.370616, 0.343867, 0.327073, 0.306757, 0.2942, 0.285458, 0.269606, 0.26161, 0.256754, 0.258309", \
            "0.43576, 0.408489, 0.390816, 0.368764, 0.354936, 0.345143, 0.327628, 0.318774, 0.31308, 0.313977", \
            "0.527922, 0.50008, 0.481435, 0.457613, 0.442162, 0.431189, 0.411557, 0.4018, 0.395144, 0.395254", \
            "0.607538, 0.579207, 0.560002, 0.535021, 0.518625, 0.506876, 0.485693, 0.475099, 0.468, 0.467591" \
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
            "-0.103102, -0.085796, -0.076669, -0.065544, -0.058407, -0.053374, -0.044332, -0.040303, -0.040077, -0.044329", \
            "-0.147616, -0.130216, -0.120849, -0.10917, -0.101846, -0.09671, -0.087642, -0.083653, -0.08334, -0.087427", \
            "-0.188009, -0.169946, -0.159934, -0.14762, -0.139922, -0.134505, -0.125278, -0.121332, -0.120926, -0.124996", \
            "-0.22161, -0.202883, -0.192332, -0.179387, -0.171297, -0.165747, -0.15635, -0.152414, -0.152042, -0.156244", \
            "-0.250674, -0.231497, -0.22042, -0.206804, -0.198398, -0.192564, -0.182764, -0.178783, -0.178482, -0.182752", \
            "-0.288773, -0.269024, -0.257332, -0.242938, -0.233956, -0.227826, -0.217454, -0.213157, -0.212683, -0.216961", \
            "-0.322362, -0.302218, -0.290077, -0.275091, -0.265671, -0.259196, -0.248237, -0.243628, -0.242902, -0.247235", \
            "-0.380997, -0.360338, -0.347499, -0.331624, -0.321579, -0.314608, -0.302806, -0.297742, -0.296658, -0.300744", \
            "-0.463217, -0.442206, -0.428817, -0.41218, -0.401623, -0.394134, -0.381584, -0.376035, -0.374436, -0.378105", \
            "-0.53274, -0.511767, -0.49825, -0.481432, -0.470765, -0.463191, -0.450289, -0.44464, -0.443, -0.446708" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068717, 0.123806, 0.128049, 0.51636, 1.263, 2.5074");
          values ("0.083084, 0.087856, 0.094716, 0.113013, 0.114528, 0.206343, 0.213415, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068717, 0.123806, 0.128049, 0.51636, 1.263, 2.5074");
          values ("0.112938, 0.123483, 0.134137, 0.155775, 0.157648, 0.209427, 0.213415, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068717, 0.123806, 0.128049, 0.51636, 1.263, 2.5074");
          values ("0.112938, 0.123483, 0.134137, 0.155775, 0.157648, 0.209427, 0.213415, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
