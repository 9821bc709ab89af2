library (yagelib_tt_1p20V_25C_clock_parked_low) {
  comment : "Written by yagelib from its own ngspice runs, run 187f356-08dac12e, ageing condition clock_parked_low";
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
          index_1 ("0.0186, 0.033912, 0.048615, 0.049224, 0.073602, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.068223, 0.072579, 0.081025, 0.08204, 0.12267, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092885, 0.102507, 0.51636, 1.263, 2.5074");
          values ("0.165944, 0.165588, 0.16661, 0.16788, 0.16864, 0.170845, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.048615, 0.049224, 0.073602, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109725, 0.110755, 0.11317, 0.113274, 0.12267, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092885, 0.102507, 0.51636, 1.263, 2.5074");
          values ("0.146194, 0.145929, 0.152916, 0.1541, 0.154809, 0.170845, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.048615, 0.049224, 0.073602, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109725, 0.110755, 0.11317, 0.113274, 0.12267, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092885, 0.102507, 0.51636, 1.263, 2.5074");
          values ("0.165944, 0.165588, 0.16661, 0.16788, 0.16864, 0.170845, 0.8606, 2.105, 4.179");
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
            "0.136523, 0.11211, 0.099389, 0.085216, 0.076788, 0.070719, 0.058769, 0.052269, 0.049516, 0.05232", \
            "0.181031, 0.156621, 0.143823, 0.129261, 0.12045, 0.114163, 0.102169, 0.095721, 0.092846, 0.095532", \
            "0.221978, 0.197561, 0.184192, 0.168698, 0.159303, 0.152728, 0.140152, 0.133645, 0.130562, 0.133183", \
            "0.258178, 0.233357, 0.219199, 0.202527, 0.192459, 0.185382, 0.172183, 0.165352, 0.162098, 0.164663", \
            "0.289855, 0.264625, 0.249863, 0.232144, 0.221388, 0.213795, 0.199697, 0.192536, 0.189108, 0.191639", \
            "0.331738, 0.306082, 0.290482, 0.271484, 0.259751, 0.251531, 0.2362, 0.228367, 0.224242, 0.226503", \
            "0.369135, 0.343127, 0.326882, 0.306743, 0.294167, 0.285305, 0.268771, 0.260308, 0.25547, 0.257438", \
            "0.435317, 0.408691, 0.391459, 0.369425, 0.355477, 0.345487, 0.326969, 0.31727, 0.311103, 0.312443", \
            "0.529335, 0.501966, 0.483645, 0.459636, 0.444001, 0.432607, 0.411363, 0.400123, 0.392174, 0.392198", \
            "0.610639, 0.582727, 0.563806, 0.538547, 0.521741, 0.509385, 0.486029, 0.473567, 0.464197, 0.463216" \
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
            "-0.10564, -0.087916, -0.078541, -0.067504, -0.060658, -0.055699, -0.046955, -0.043233, -0.042753, -0.046857", \
            "-0.150195, -0.132375, -0.122753, -0.111242, -0.104156, -0.099054, -0.090275, -0.086536, -0.085981, -0.09006", \
            "-0.190684, -0.1722, -0.161985, -0.149725, -0.142204, -0.13689, -0.127902, -0.124206, -0.123605, -0.127604", \
            "-0.224525, -0.205441, -0.19462, -0.181706, -0.17381, -0.168248, -0.159041, -0.15539, -0.154882, -0.158978", \
            "-0.253823, -0.234254, -0.222932, -0.209371, -0.201031, -0.195295, -0.185666, -0.181886, -0.18137, -0.185562", \
            "-0.292324, -0.272162, -0.260162, -0.245777, -0.236954, -0.230795, -0.220521, -0.216478, -0.21574, -0.219976", \
            "-0.326232, -0.305702, -0.293246, -0.278269, -0.268929, -0.262415, -0.251516, -0.247122, -0.246143, -0.250269", \
            "-0.385546, -0.364533, -0.351454, -0.335467, -0.32541, -0.318332, -0.306438, -0.301563, -0.300117, -0.303986", \
            "-0.468723, -0.447499, -0.43384, -0.417029, -0.406356, -0.398737, -0.385712, -0.380262, -0.37828, -0.381729", \
            "-0.539309, -0.518185, -0.50448, -0.487438, -0.476551, -0.468669, -0.455187, -0.449515, -0.447395, -0.450717" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075274, 0.126288, 0.130765, 0.51636, 1.263, 2.5074");
          values ("0.098229, 0.107283, 0.124371, 0.125457, 0.21048, 0.217942, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075274, 0.126288, 0.130765, 0.51636, 1.263, 2.5074");
          values ("0.115835, 0.139991, 0.164672, 0.166296, 0.213775, 0.217942, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075274, 0.126288, 0.130765, 0.51636, 1.263, 2.5074");
          values ("0.115835, 0.139991, 0.164672, 0.166296, 0.213775, 0.217942, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.045724, 0.046308, 0.060239, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.060353, 0.066893, 0.076207, 0.07718, 0.100398, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.09307, 0.103049, 0.51636, 1.263, 2.5074");
          values ("0.163451, 0.163042, 0.16424, 0.165985, 0.167768, 0.171748, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.045724, 0.046308, 0.060239, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.083131, 0.086218, 0.091405, 0.091634, 0.100398, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.09307, 0.103049, 0.51636, 1.263, 2.5074");
          values ("0.148689, 0.147918, 0.153587, 0.154343, 0.155117, 0.171748, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.045724, 0.046308, 0.060239, 0.060539, 0.51636, 1.263, 2.5074");
          values ("0.083131, 0.086218, 0.091405, 0.091634, 0.100398, 0.100898, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.09307, 0.103049, 0.51636, 1.263, 2.5074");
          values ("0.163451, 0.163042, 0.16424, 0.165985, 0.167768, 0.171748, 0.8606, 2.105, 4.179");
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
            "0.13945, 0.11389, 0.100514, 0.08586, 0.077157, 0.071082, 0.059329, 0.052822, 0.049685, 0.052492", \
            "0.183903, 0.158353, 0.144905, 0.129869, 0.120864, 0.114572, 0.102705, 0.096275, 0.093069, 0.095701", \
            "0.224743, 0.19935, 0.185351, 0.169346, 0.15979, 0.153158, 0.140765, 0.134305, 0.130945, 0.133407", \
            "0.260931, 0.235063, 0.220301, 0.203189, 0.19293, 0.185856, 0.172888, 0.166147, 0.162674, 0.164988", \
            "0.292294, 0.26618, 0.250836, 0.232738, 0.221829, 0.214297, 0.200495, 0.19351, 0.189829, 0.192045", \
            "0.333635, 0.307262, 0.291108, 0.271808, 0.260041, 0.251858, 0.237053, 0.229494, 0.2252, 0.227143", \
            "0.370566, 0.343851, 0.327076, 0.306769, 0.294202, 0.285447, 0.269598, 0.261606, 0.256776, 0.258361", \
            "0.435705, 0.408468, 0.390817, 0.36878, 0.354946, 0.345144, 0.327621, 0.318768, 0.313104, 0.314041", \
            "0.527884, 0.500072, 0.481447, 0.457646, 0.442197, 0.431216, 0.411565, 0.401799, 0.395145, 0.3953", \
            "0.607544, 0.57923, 0.560039, 0.535071, 0.518676, 0.506922, 0.485716, 0.475122, 0.467999, 0.467636" \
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
            "-0.103152, -0.085841, -0.076716, -0.065605, -0.058429, -0.053303, -0.044435, -0.040489, -0.040116, -0.044466", \
            "-0.147716, -0.130283, -0.120898, -0.109234, -0.101893, -0.096672, -0.087723, -0.083841, -0.08344, -0.087622", \
            "-0.188122, -0.16999, -0.159928, -0.14761, -0.139955, -0.134523, -0.125344, -0.121511, -0.121072, -0.125151", \
            "-0.221778, -0.202961, -0.192336, -0.179363, -0.171362, -0.165862, -0.15642, -0.152612, -0.152219, -0.156319", \
            "-0.25091, -0.231651, -0.220502, -0.206856, -0.198547, -0.192767, -0.182841, -0.179006, -0.178676, -0.182786", \
            "-0.289018, -0.269223, -0.25749, -0.243085, -0.234152, -0.228014, -0.217521, -0.213355, -0.212891, -0.217009", \
            "-0.322552, -0.302374, -0.290199, -0.275184, -0.265763, -0.259264, -0.248311, -0.243785, -0.243086, -0.247283", \
            "-0.381071, -0.360353, -0.34746, -0.331567, -0.321588, -0.314664, -0.302869, -0.297903, -0.296736, -0.300794", \
            "-0.463175, -0.442232, -0.428898, -0.412309, -0.401703, -0.394161, -0.381707, -0.376151, -0.374552, -0.378183", \
            "-0.532818, -0.511898, -0.498397, -0.481592, -0.47097, -0.46343, -0.450416, -0.444764, -0.443185, -0.446522" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068691, 0.123806, 0.128014, 0.51636, 1.263, 2.5074");
          values ("0.083084, 0.087851, 0.094693, 0.112989, 0.114485, 0.206343, 0.213357, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068691, 0.123806, 0.128014, 0.51636, 1.263, 2.5074");
          values ("0.112935, 0.123474, 0.134122, 0.15575, 0.157598, 0.209402, 0.213357, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068691, 0.123806, 0.128014, 0.51636, 1.263, 2.5074");
          values ("0.112935, 0.123474, 0.134122, 0.15575, 0.157598, 0.209402, 0.213357, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
