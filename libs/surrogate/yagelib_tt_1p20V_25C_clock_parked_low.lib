library (yagelib_tt_1p20V_25C_clock_parked_low) {
  comment : "Written by yagelib from its own ngspice runs, run 65ce32e-6a85642f, ageing condition clock_parked_low";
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
            "0.136537, 0.112126, 0.099403, 0.085222, 0.076787, 0.070712, 0.058761, 0.052265, 0.049517, 0.052319", \
            "0.181039, 0.156632, 0.143835, 0.12927, 0.120454, 0.114164, 0.10217, 0.095724, 0.09285, 0.095535", \
            "0.22198, 0.197569, 0.184202, 0.168708, 0.15931, 0.152732, 0.140158, 0.133653, 0.130569, 0.133189", \
            "0.258176, 0.233361, 0.219205, 0.202536, 0.192466, 0.185388, 0.172192, 0.165361, 0.162105, 0.16467", \
            "0.289849, 0.264625, 0.249867, 0.232151, 0.221394, 0.213801, 0.199706, 0.192545, 0.189114, 0.191647", \
            "0.331729, 0.306078, 0.290481, 0.271486, 0.259753, 0.251534, 0.236207, 0.228373, 0.224246, 0.226511", \
            "0.369125, 0.343121, 0.326878, 0.30674, 0.294164, 0.285302, 0.268774, 0.26031, 0.255472, 0.257445", \
            "0.435314, 0.408685, 0.391451, 0.369413, 0.355464, 0.345475, 0.326967, 0.317266, 0.311106, 0.312448", \
            "0.529358, 0.501973, 0.483642, 0.459622, 0.443987, 0.4326, 0.411375, 0.400122, 0.392191, 0.392206", \
            "0.610662, 0.582727, 0.563792, 0.538527, 0.521733, 0.509397, 0.486069, 0.473563, 0.464227, 0.463242" \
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
            "-0.105609, -0.088049, -0.078753, -0.067571, -0.060537, -0.055565, -0.046932, -0.043057, -0.042735, -0.046866", \
            "-0.150163, -0.132505, -0.122961, -0.111303, -0.104028, -0.098913, -0.090243, -0.086353, -0.085963, -0.090064", \
            "-0.19065, -0.172328, -0.16219, -0.149783, -0.142072, -0.136745, -0.127866, -0.124019, -0.123587, -0.127605", \
            "-0.224488, -0.205566, -0.194823, -0.181762, -0.173677, -0.168102, -0.159004, -0.155202, -0.154865, -0.158977", \
            "-0.253785, -0.234377, -0.223133, -0.209426, -0.200897, -0.19515, -0.185631, -0.181699, -0.181356, -0.18556", \
            "-0.292286, -0.272284, -0.260362, -0.245832, -0.236823, -0.230653, -0.220492, -0.216295, -0.215728, -0.219974", \
            "-0.326194, -0.305825, -0.293447, -0.278327, -0.268802, -0.262278, -0.251494, -0.246944, -0.246133, -0.250272", \
            "-0.385515, -0.364663, -0.351661, -0.335531, -0.325292, -0.318207, -0.30643, -0.301391, -0.30011, -0.304007", \
            "-0.468733, -0.447658, -0.43407, -0.417106, -0.406247, -0.398621, -0.385711, -0.380086, -0.378269, -0.381786", \
            "-0.539397, -0.518405, -0.504756, -0.48754, -0.476456, -0.46856, -0.455193, -0.449344, -0.447374, -0.450739" \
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
            "0.13945, 0.113891, 0.100514, 0.08586, 0.077157, 0.071082, 0.059329, 0.052822, 0.049685, 0.052492", \
            "0.183903, 0.158353, 0.144905, 0.129869, 0.120864, 0.114572, 0.102705, 0.096275, 0.093069, 0.095701", \
            "0.224743, 0.19935, 0.185351, 0.169345, 0.15979, 0.153158, 0.140765, 0.134305, 0.130945, 0.133407", \
            "0.260931, 0.235063, 0.220301, 0.203189, 0.19293, 0.185856, 0.172888, 0.166147, 0.162674, 0.164988", \
            "0.292294, 0.26618, 0.250836, 0.232738, 0.221829, 0.214297, 0.200495, 0.19351, 0.189829, 0.192045", \
            "0.333635, 0.307262, 0.291108, 0.271808, 0.260041, 0.251858, 0.237053, 0.229494, 0.2252, 0.227143", \
            "0.370566, 0.343851, 0.327076, 0.306769, 0.294202, 0.285447, 0.269598, 0.261606, 0.256776, 0.258361", \
            "0.435705, 0.408468, 0.390817, 0.36878, 0.354946, 0.345144, 0.327621, 0.318768, 0.313104, 0.31404", \
            "0.527884, 0.500072, 0.481447, 0.457646, 0.442197, 0.431216, 0.411565, 0.401799, 0.395145, 0.3953", \
            "0.607544, 0.57923, 0.560039, 0.535071, 0.518676, 0.506921, 0.485716, 0.475122, 0.467999, 0.467636" \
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
            "-0.103082, -0.085739, -0.076584, -0.065414, -0.058278, -0.053285, -0.044387, -0.040445, -0.040101, -0.044363", \
            "-0.147722, -0.130276, -0.120869, -0.109124, -0.101779, -0.096663, -0.087703, -0.083802, -0.08341, -0.087537", \
            "-0.188189, -0.170074, -0.160017, -0.147622, -0.139888, -0.134477, -0.125331, -0.121477, -0.121017, -0.12514", \
            "-0.221826, -0.203045, -0.192447, -0.179415, -0.17128, -0.165727, -0.156393, -0.152551, -0.152139, -0.156391", \
            "-0.2509, -0.231672, -0.220549, -0.206846, -0.198391, -0.192549, -0.182799, -0.178913, -0.178578, -0.182885", \
            "-0.28899, -0.269199, -0.257467, -0.242992, -0.233964, -0.227824, -0.21749, -0.213288, -0.212776, -0.217059", \
            "-0.322555, -0.302382, -0.290213, -0.275161, -0.265702, -0.259217, -0.248289, -0.243772, -0.242996, -0.247299", \
            "-0.381134, -0.36048, -0.347639, -0.331735, -0.321669, -0.314693, -0.302899, -0.297918, -0.296777, -0.300789", \
            "-0.463218, -0.442256, -0.428899, -0.412277, -0.401711, -0.394209, -0.381592, -0.376121, -0.374564, -0.37821", \
            "-0.532726, -0.511832, -0.498373, -0.481599, -0.470929, -0.463331, -0.450309, -0.444757, -0.443196, -0.446702" \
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
  cell (sg13g2_sdfrbp_2) {
    area : 72.576;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SCE)|(SCD&SCE)";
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
        when : "!D&!SCE";
        sdf_cond : "~D&&~SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057126, 0.057463, 0.094577, 0.094826, 0.094831, 0.51636, 1.263, 2.5074");
          values ("0.089178, 0.089354, 0.09521, 0.095772, 0.157628, 0.158043, 0.158052, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.091311, 0.091316, 0.10193, 0.51636, 1.263, 2.5074");
          values ("0.16608, 0.16586, 0.166794, 0.167926, 0.168196, 0.168197, 0.169883, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057126, 0.057463, 0.094577, 0.094826, 0.094831, 0.51636, 1.263, 2.5074");
          values ("0.145021, 0.145609, 0.147575, 0.147608, 0.15798, 0.15805, 0.158052, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.091311, 0.091316, 0.10193, 0.51636, 1.263, 2.5074");
          values ("0.14231, 0.142667, 0.150125, 0.151788, 0.152185, 0.152193, 0.169883, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!SCD&SCE";
        sdf_cond : "~SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057126, 0.057463, 0.094577, 0.094826, 0.094831, 0.51636, 1.263, 2.5074");
          values ("0.089177, 0.089354, 0.09521, 0.095772, 0.157628, 0.158043, 0.158052, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.091311, 0.091316, 0.10193, 0.51636, 1.263, 2.5074");
          values ("0.16608, 0.16586, 0.166794, 0.167926, 0.168196, 0.168197, 0.169883, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057126, 0.057463, 0.094577, 0.094826, 0.094831, 0.51636, 1.263, 2.5074");
          values ("0.145023, 0.145614, 0.147569, 0.147601, 0.157974, 0.158043, 0.158052, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.091311, 0.091316, 0.10193, 0.51636, 1.263, 2.5074");
          values ("0.142336, 0.142674, 0.150132, 0.151795, 0.152192, 0.152194, 0.169883, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057126, 0.057463, 0.094577, 0.094826, 0.094831, 0.51636, 1.263, 2.5074");
          values ("0.145023, 0.145614, 0.147575, 0.147608, 0.15798, 0.15805, 0.158052, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.091311, 0.091316, 0.10193, 0.51636, 1.263, 2.5074");
          values ("0.16608, 0.16586, 0.166794, 0.167926, 0.168196, 0.168197, 0.169883, 0.8606, 2.105, 4.179");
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
            "0.134526, 0.111185, 0.099157, 0.085559, 0.077407, 0.071699, 0.060497, 0.054571, 0.052141, 0.055089", \
            "0.178385, 0.155011, 0.1428, 0.128818, 0.120329, 0.114355, 0.10303, 0.097104, 0.094558, 0.097383", \
            "0.219156, 0.195672, 0.182885, 0.167965, 0.158864, 0.152566, 0.140716, 0.134618, 0.131961, 0.134715", \
            "0.25512, 0.231214, 0.217648, 0.201604, 0.191865, 0.185095, 0.172529, 0.166201, 0.163415, 0.166064", \
            "0.286672, 0.262345, 0.248092, 0.230994, 0.220609, 0.213394, 0.200001, 0.193291, 0.190269, 0.192898", \
            "0.328374, 0.303624, 0.288589, 0.27024, 0.258925, 0.251034, 0.236382, 0.228986, 0.225289, 0.227706", \
            "0.365599, 0.340534, 0.324818, 0.305332, 0.293256, 0.284722, 0.268932, 0.260856, 0.256424, 0.258521", \
            "0.431442, 0.405726, 0.389041, 0.36783, 0.354444, 0.344887, 0.327074, 0.317665, 0.311947, 0.313402", \
            "0.52525, 0.49877, 0.481168, 0.457977, 0.442937, 0.432026, 0.411397, 0.400273, 0.392783, 0.393132", \
            "0.606465, 0.57959, 0.561298, 0.536814, 0.520668, 0.50874, 0.48604, 0.473575, 0.464856, 0.464241" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.134514, 0.111185, 0.099157, 0.085518, 0.077407, 0.0716, 0.060497, 0.054571, 0.052096, 0.055089", \
            "0.178373, 0.155011, 0.1428, 0.128809, 0.120285, 0.114317, 0.10303, 0.097104, 0.094512, 0.097383", \
            "0.219144, 0.195672, 0.182885, 0.167893, 0.158864, 0.152465, 0.140681, 0.134618, 0.131961, 0.134715", \
            "0.255109, 0.231214, 0.217648, 0.201533, 0.191865, 0.184993, 0.172494, 0.166201, 0.163367, 0.166064", \
            "0.286661, 0.262345, 0.248092, 0.230986, 0.220609, 0.21329, 0.199965, 0.193291, 0.190221, 0.192898", \
            "0.328374, 0.303624, 0.288589, 0.270171, 0.25888, 0.250931, 0.236382, 0.228986, 0.225289, 0.227706", \
            "0.365559, 0.340534, 0.324811, 0.305311, 0.293256, 0.284666, 0.268932, 0.260856, 0.256422, 0.258521", \
            "0.431442, 0.405726, 0.389041, 0.367821, 0.354444, 0.34484, 0.327074, 0.317665, 0.311947, 0.313384", \
            "0.52525, 0.49877, 0.481168, 0.457977, 0.442937, 0.431949, 0.411375, 0.400273, 0.392783, 0.393132", \
            "0.606459, 0.57959, 0.561279, 0.536804, 0.520659, 0.508694, 0.48604, 0.473557, 0.464848, 0.464241" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.134526, 0.111095, 0.099086, 0.085559, 0.077388, 0.071699, 0.060469, 0.05456, 0.052141, 0.055043", \
            "0.178385, 0.154922, 0.142791, 0.128818, 0.120329, 0.114355, 0.103002, 0.097031, 0.094558, 0.097336", \
            "0.219156, 0.195582, 0.182877, 0.167965, 0.158845, 0.152566, 0.140716, 0.134607, 0.131945, 0.134668", \
            "0.25512, 0.231062, 0.217639, 0.201604, 0.191847, 0.185095, 0.172529, 0.16619, 0.163415, 0.166015", \
            "0.286672, 0.262256, 0.248083, 0.230994, 0.22059, 0.213394, 0.200001, 0.19328, 0.190269, 0.192849", \
            "0.328321, 0.303536, 0.28858, 0.27024, 0.258925, 0.251034, 0.236355, 0.228975, 0.225275, 0.227656", \
            "0.365599, 0.340386, 0.324818, 0.305332, 0.293191, 0.284722, 0.268921, 0.260798, 0.256424, 0.258485", \
            "0.431433, 0.405655, 0.38904, 0.36783, 0.354433, 0.344887, 0.327057, 0.317662, 0.311941, 0.313402", \
            "0.525217, 0.498753, 0.481144, 0.457953, 0.442904, 0.432026, 0.411397, 0.400247, 0.392753, 0.393064", \
            "0.606465, 0.579506, 0.561298, 0.536814, 0.520668, 0.50874, 0.485982, 0.473575, 0.464856, 0.464218" \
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
            "-0.108857, -0.09068, -0.081185, -0.070266, -0.063417, -0.058573, -0.049956, -0.046174, -0.045963, -0.050281", \
            "-0.152743, -0.134445, -0.124686, -0.113255, -0.106136, -0.10109, -0.092398, -0.088609, -0.088346, -0.092548", \
            "-0.193133, -0.174161, -0.163808, -0.151542, -0.143993, -0.138724, -0.129806, -0.126005, -0.125667, -0.129734", \
            "-0.227062, -0.207496, -0.196486, -0.183557, -0.175587, -0.17013, -0.160915, -0.157117, -0.156831, -0.16091", \
            "-0.256408, -0.236351, -0.224856, -0.211291, -0.202928, -0.197196, -0.187581, -0.1837, -0.183343, -0.187449", \
            "-0.295012, -0.274351, -0.262253, -0.24787, -0.238948, -0.232844, -0.222547, -0.218274, -0.21773, -0.221831", \
            "-0.32901, -0.308014, -0.295374, -0.280396, -0.271005, -0.264565, -0.253689, -0.249071, -0.248204, -0.252208", \
            "-0.38834, -0.367004, -0.353712, -0.33773, -0.327706, -0.320784, -0.30891, -0.303714, -0.302324, -0.306088", \
            "-0.471662, -0.45022, -0.436362, -0.419472, -0.408773, -0.401227, -0.388343, -0.38257, -0.380624, -0.384175", \
            "-0.542858, -0.521558, -0.507624, -0.490227, -0.479136, -0.471327, -0.457953, -0.451963, -0.450036, -0.453422" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.108857, -0.09068, -0.081185, -0.070266, -0.063417, -0.058573, -0.049956, -0.046174, -0.045963, -0.050281", \
            "-0.152743, -0.134445, -0.124686, -0.113255, -0.106136, -0.10109, -0.092398, -0.088609, -0.088346, -0.092548", \
            "-0.193133, -0.174161, -0.163808, -0.151542, -0.143993, -0.138724, -0.129806, -0.126005, -0.125667, -0.129734", \
            "-0.227062, -0.207496, -0.196486, -0.183557, -0.175587, -0.17013, -0.160915, -0.157117, -0.156831, -0.16091", \
            "-0.256408, -0.236351, -0.224856, -0.211291, -0.202928, -0.197196, -0.187581, -0.1837, -0.183343, -0.187449", \
            "-0.295012, -0.274351, -0.262253, -0.24787, -0.238948, -0.232844, -0.222547, -0.218274, -0.21773, -0.221831", \
            "-0.32901, -0.308014, -0.295374, -0.280396, -0.271005, -0.264565, -0.253689, -0.249071, -0.248204, -0.252208", \
            "-0.38834, -0.367004, -0.353712, -0.33773, -0.327706, -0.320784, -0.30891, -0.303714, -0.302324, -0.306088", \
            "-0.471662, -0.45022, -0.436362, -0.419472, -0.408773, -0.401227, -0.388343, -0.38257, -0.380624, -0.384175", \
            "-0.542858, -0.521558, -0.507624, -0.490227, -0.479136, -0.471327, -0.457953, -0.451963, -0.450036, -0.453422" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.108857, -0.09068, -0.081185, -0.070266, -0.063417, -0.058573, -0.049956, -0.046174, -0.045963, -0.050281", \
            "-0.152743, -0.134445, -0.124686, -0.113255, -0.106136, -0.10109, -0.092398, -0.088609, -0.088346, -0.092548", \
            "-0.193133, -0.174161, -0.163808, -0.151542, -0.143993, -0.138724, -0.129806, -0.126005, -0.125667, -0.129734", \
            "-0.227062, -0.207496, -0.196486, -0.183557, -0.175587, -0.17013, -0.160915, -0.157117, -0.156831, -0.16091", \
            "-0.256408, -0.236351, -0.224856, -0.211291, -0.202928, -0.197196, -0.187581, -0.1837, -0.183343, -0.187449", \
            "-0.295012, -0.274351, -0.262253, -0.24787, -0.238948, -0.232844, -0.222547, -0.218274, -0.21773, -0.221831", \
            "-0.32901, -0.308014, -0.295374, -0.280396, -0.271005, -0.264565, -0.253689, -0.249071, -0.248204, -0.252208", \
            "-0.38834, -0.367004, -0.353712, -0.33773, -0.327706, -0.320784, -0.30891, -0.303714, -0.302324, -0.306088", \
            "-0.471662, -0.45022, -0.436362, -0.419472, -0.408773, -0.401227, -0.388343, -0.38257, -0.380624, -0.384175", \
            "-0.542858, -0.521558, -0.507624, -0.490227, -0.479136, -0.471327, -0.457953, -0.451963, -0.450036, -0.453422" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080641, 0.12702, 0.131625, 0.51636, 1.263, 2.5074");
          values ("0.109003, 0.117224, 0.133545, 0.134402, 0.2117, 0.219375, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080641, 0.12702, 0.131625, 0.51636, 1.263, 2.5074");
          values ("0.117122, 0.143499, 0.170545, 0.172019, 0.215097, 0.219375, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080641, 0.12702, 0.131625, 0.51636, 1.263, 2.5074");
          values ("0.117122, 0.143499, 0.170545, 0.172019, 0.215097, 0.219375, 0.8606, 2.105, 4.179");
        }
      }
    }
    pin (SCD) {
      direction : input;
      nextstate_type : scan_in;
    }
    pin (SCE) {
      direction : input;
      nextstate_type : scan_enable;
    }
  }
}
