library (yagelib_tt_1p20V_25C_reset_idle_69mv) {
  comment : "Written by yagelib from its own ngspice runs, run 847f52d-625bf15e, ageing condition reset_idle_69mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.050706, 0.073858, 0.077264, 0.51636, 1.263, 2.5074");
          values ("0.071933, 0.075275, 0.08329, 0.08451, 0.123097, 0.128773, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.094279, 0.100242, 0.51636, 1.263, 2.5074");
          values ("0.163722, 0.163289, 0.164261, 0.164933, 0.165692, 0.16707, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.050706, 0.073858, 0.077264, 0.51636, 1.263, 2.5074");
          values ("0.116386, 0.117345, 0.119774, 0.120092, 0.126925, 0.128773, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.094279, 0.100242, 0.51636, 1.263, 2.5074");
          values ("0.14505, 0.144812, 0.151995, 0.154359, 0.157132, 0.16707, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.050706, 0.073858, 0.077264, 0.51636, 1.263, 2.5074");
          values ("0.116386, 0.117345, 0.119774, 0.120092, 0.126925, 0.128773, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.094279, 0.100242, 0.51636, 1.263, 2.5074");
          values ("0.163722, 0.163289, 0.164261, 0.164933, 0.165692, 0.16707, 0.8606, 2.105, 4.179");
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
            "0.136194, 0.11136, 0.098635, 0.084983, 0.076799, 0.070706, 0.058752, 0.052092, 0.048388, 0.05023", \
            "0.180732, 0.155879, 0.143057, 0.128955, 0.120479, 0.114258, 0.10208, 0.095449, 0.091481, 0.093167", \
            "0.221521, 0.196804, 0.183416, 0.168318, 0.159236, 0.152654, 0.140095, 0.133337, 0.129262, 0.130792", \
            "0.257935, 0.232808, 0.21854, 0.202192, 0.192407, 0.185454, 0.172173, 0.165146, 0.16091, 0.162284", \
            "0.289661, 0.26428, 0.24929, 0.231848, 0.221282, 0.213801, 0.199797, 0.192424, 0.187948, 0.189322", \
            "0.331508, 0.305717, 0.290004, 0.271136, 0.259613, 0.251508, 0.236254, 0.228129, 0.223155, 0.224216", \
            "0.368745, 0.342622, 0.326265, 0.306284, 0.29396, 0.285151, 0.268804, 0.260005, 0.254299, 0.255047", \
            "0.434363, 0.407742, 0.390476, 0.368645, 0.354939, 0.345125, 0.326853, 0.316849, 0.30976, 0.309825", \
            "0.527684, 0.500233, 0.482078, 0.458309, 0.442977, 0.431746, 0.410868, 0.399403, 0.390581, 0.389533", \
            "0.608427, 0.580507, 0.56165, 0.536708, 0.520204, 0.508075, 0.485126, 0.47246, 0.462418, 0.46051" \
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
            "-0.105178, -0.086946, -0.077854, -0.067014, -0.060081, -0.055002, -0.045706, -0.041497, -0.040523, -0.044003", \
            "-0.149756, -0.131445, -0.122041, -0.110732, -0.103564, -0.09834, -0.089072, -0.084756, -0.083499, -0.086784", \
            "-0.190271, -0.171335, -0.161306, -0.149216, -0.14158, -0.136208, -0.126736, -0.12239, -0.121085, -0.124252", \
            "-0.224341, -0.204702, -0.19397, -0.181138, -0.173228, -0.167632, -0.157954, -0.153628, -0.152381, -0.155627", \
            "-0.253723, -0.233616, -0.222336, -0.20884, -0.2005, -0.194602, -0.184563, -0.180178, -0.17899, -0.182236", \
            "-0.292211, -0.271556, -0.259574, -0.245238, -0.236293, -0.230023, -0.21934, -0.214618, -0.213337, -0.216582", \
            "-0.326089, -0.305044, -0.292515, -0.277495, -0.268101, -0.261538, -0.25021, -0.245151, -0.243621, -0.246789", \
            "-0.38488, -0.363557, -0.350261, -0.334275, -0.324265, -0.317209, -0.30491, -0.299309, -0.297266, -0.300199", \
            "-0.467085, -0.445688, -0.431714, -0.414897, -0.404331, -0.396792, -0.383628, -0.377515, -0.37493, -0.377629", \
            "-0.537258, -0.515979, -0.501809, -0.484563, -0.473801, -0.466184, -0.452629, -0.44635, -0.443463, -0.446083" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075929, 0.126288, 0.132283, 0.51636, 1.263, 2.5074");
          values ("0.098488, 0.107608, 0.124658, 0.126548, 0.21048, 0.220472, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075929, 0.126288, 0.132283, 0.51636, 1.263, 2.5074");
          values ("0.116066, 0.140265, 0.16497, 0.16716, 0.214074, 0.220472, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075929, 0.126288, 0.132283, 0.51636, 1.263, 2.5074");
          values ("0.116066, 0.140265, 0.16497, 0.16716, 0.214074, 0.220472, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.047571, 0.060539, 0.062732, 0.51636, 1.263, 2.5074");
          values ("0.063322, 0.068902, 0.078118, 0.079285, 0.100898, 0.104553, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.09569, 0.099295, 0.51636, 1.263, 2.5074");
          values ("0.161229, 0.160756, 0.161854, 0.1625, 0.163858, 0.165492, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047571, 0.060539, 0.062732, 0.51636, 1.263, 2.5074");
          values ("0.087931, 0.090699, 0.095461, 0.096028, 0.102851, 0.104553, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.09569, 0.099295, 0.51636, 1.263, 2.5074");
          values ("0.148261, 0.147435, 0.153495, 0.155093, 0.159483, 0.165492, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047571, 0.060539, 0.062732, 0.51636, 1.263, 2.5074");
          values ("0.087931, 0.090699, 0.095461, 0.096028, 0.102851, 0.104553, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.09569, 0.099295, 0.51636, 1.263, 2.5074");
          values ("0.161229, 0.160756, 0.161854, 0.1625, 0.163858, 0.165492, 0.8606, 2.105, 4.179");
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
            "0.139495, 0.113584, 0.100095, 0.085891, 0.077468, 0.07137, 0.05948, 0.052942, 0.048998, 0.05068", \
            "0.183994, 0.158181, 0.144556, 0.129961, 0.121226, 0.114932, 0.102925, 0.096245, 0.09217, 0.093617", \
            "0.224822, 0.199106, 0.184954, 0.169343, 0.160061, 0.153416, 0.140979, 0.134236, 0.12995, 0.131319", \
            "0.261196, 0.235071, 0.220117, 0.203315, 0.193311, 0.186226, 0.173174, 0.166191, 0.161794, 0.162967", \
            "0.292727, 0.266426, 0.250828, 0.232913, 0.222185, 0.214661, 0.200837, 0.193694, 0.189028, 0.190084", \
            "0.334047, 0.307452, 0.291171, 0.271986, 0.260302, 0.252152, 0.237391, 0.229618, 0.224449, 0.225232", \
            "0.370835, 0.344026, 0.327139, 0.306841, 0.294355, 0.285659, 0.269883, 0.261636, 0.256042, 0.256473", \
            "0.435505, 0.408276, 0.390559, 0.368567, 0.354875, 0.345195, 0.327678, 0.318551, 0.312089, 0.312022", \
            "0.52717, 0.499267, 0.480739, 0.456965, 0.441706, 0.430881, 0.411296, 0.401066, 0.393704, 0.393042", \
            "0.606334, 0.577962, 0.558809, 0.534019, 0.517745, 0.506041, 0.484835, 0.473951, 0.466072, 0.465175" \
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
            "-0.102698, -0.084795, -0.075876, -0.065032, -0.057859, -0.052659, -0.043152, -0.038782, -0.037696, -0.041142", \
            "-0.147197, -0.129294, -0.120063, -0.108691, -0.101382, -0.096094, -0.086479, -0.082017, -0.08075, -0.083962", \
            "-0.187712, -0.169106, -0.159172, -0.147039, -0.139358, -0.133904, -0.124104, -0.119626, -0.118258, -0.121391", \
            "-0.221431, -0.202122, -0.191641, -0.178823, -0.170771, -0.165063, -0.155205, -0.150796, -0.149437, -0.152648", \
            "-0.250618, -0.23084, -0.219734, -0.206311, -0.19781, -0.191926, -0.181619, -0.1772, -0.175929, -0.17914", \
            "-0.288734, -0.268409, -0.256678, -0.242435, -0.233348, -0.227123, -0.21618, -0.211439, -0.2101, -0.21335", \
            "-0.322241, -0.301526, -0.289326, -0.274419, -0.26498, -0.258335, -0.246914, -0.241772, -0.240208, -0.243341", \
            "-0.380398, -0.359375, -0.34636, -0.330627, -0.320559, -0.313494, -0.301243, -0.295645, -0.29358, -0.296508", \
            "-0.461623, -0.440321, -0.426833, -0.410246, -0.399753, -0.392404, -0.379342, -0.373322, -0.370762, -0.373582", \
            "-0.530972, -0.509671, -0.49587, -0.478971, -0.468399, -0.460894, -0.447677, -0.44149, -0.438861, -0.441682" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069327, 0.123806, 0.129839, 0.51636, 1.263, 2.5074");
          values ("0.083368, 0.088178, 0.095019, 0.113082, 0.115545, 0.206343, 0.216398, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069327, 0.123806, 0.129839, 0.51636, 1.263, 2.5074");
          values ("0.113134, 0.123647, 0.134316, 0.156019, 0.158381, 0.209625, 0.216398, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069327, 0.123806, 0.129839, 0.51636, 1.263, 2.5074");
          values ("0.113134, 0.123647, 0.134316, 0.156019, 0.158381, 0.209625, 0.216398, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
