library (yagelib_tt_1p20V_25C_reset_idle_69mv) {
  comment : "Written by yagelib from its own ngspice runs, run 34f5e70-08dac12e, ageing condition reset_idle_69mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.051083, 0.073858, 0.078689, 0.51636, 1.263, 2.5074");
          values ("0.071929, 0.075273, 0.08407, 0.085138, 0.123097, 0.131148, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092133, 0.100836, 0.51636, 1.263, 2.5074");
          values ("0.163684, 0.163283, 0.164208, 0.165478, 0.166066, 0.16806, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051083, 0.073858, 0.078689, 0.51636, 1.263, 2.5074");
          values ("0.116409, 0.117366, 0.119792, 0.120508, 0.129286, 0.131148, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092133, 0.100836, 0.51636, 1.263, 2.5074");
          values ("0.145073, 0.144836, 0.151823, 0.153008, 0.153555, 0.16806, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051083, 0.073858, 0.078689, 0.51636, 1.263, 2.5074");
          values ("0.116409, 0.117366, 0.119792, 0.120508, 0.129286, 0.131148, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092133, 0.100836, 0.51636, 1.263, 2.5074");
          values ("0.163684, 0.163283, 0.164208, 0.165478, 0.166066, 0.16806, 0.8606, 2.105, 4.179");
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
            "0.136067, 0.11167, 0.098977, 0.084887, 0.076555, 0.070577, 0.05875, 0.052079, 0.048387, 0.050264", \
            "0.180536, 0.15615, 0.143387, 0.12892, 0.120216, 0.114028, 0.102175, 0.095566, 0.091747, 0.093475", \
            "0.221441, 0.197055, 0.183727, 0.168339, 0.15906, 0.152591, 0.140173, 0.133515, 0.129481, 0.13111", \
            "0.257595, 0.232811, 0.218699, 0.202143, 0.192198, 0.185235, 0.172208, 0.165234, 0.161023, 0.162563", \
            "0.289219, 0.26403, 0.249322, 0.231726, 0.221101, 0.213628, 0.199717, 0.192421, 0.188026, 0.189501", \
            "0.33101, 0.305402, 0.289861, 0.270999, 0.259407, 0.251316, 0.236193, 0.228235, 0.223134, 0.224295", \
            "0.368297, 0.342344, 0.326163, 0.306171, 0.293745, 0.28502, 0.268716, 0.26014, 0.254318, 0.255146", \
            "0.434207, 0.407646, 0.390489, 0.36862, 0.35484, 0.345006, 0.326765, 0.316981, 0.309828, 0.309971", \
            "0.527678, 0.500386, 0.482153, 0.458338, 0.442905, 0.4317, 0.410827, 0.399549, 0.390652, 0.389448", \
            "0.608472, 0.580644, 0.561818, 0.536775, 0.520196, 0.508059, 0.485145, 0.472671, 0.462415, 0.460222" \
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
            "-0.105044, -0.087387, -0.078073, -0.06695, -0.059941, -0.054992, -0.046096, -0.041759, -0.040628, -0.043993", \
            "-0.149591, -0.131831, -0.122266, -0.110663, -0.103412, -0.098322, -0.0894, -0.085053, -0.083842, -0.087135", \
            "-0.190064, -0.171633, -0.161468, -0.149109, -0.14142, -0.136117, -0.126993, -0.122693, -0.121435, -0.124618", \
            "-0.223878, -0.204839, -0.194064, -0.181042, -0.172973, -0.167421, -0.158081, -0.15383, -0.152668, -0.155927", \
            "-0.25314, -0.233608, -0.222324, -0.208645, -0.200127, -0.1944, -0.184642, -0.180265, -0.1791, -0.182443", \
            "-0.291564, -0.271427, -0.259456, -0.244939, -0.23593, -0.229775, -0.219378, -0.214744, -0.213365, -0.216745", \
            "-0.32537, -0.304855, -0.292417, -0.277296, -0.267763, -0.261251, -0.250237, -0.245258, -0.243645, -0.246913", \
            "-0.384412, -0.363396, -0.350322, -0.334171, -0.323915, -0.316842, -0.304865, -0.29942, -0.297342, -0.300339", \
            "-0.46704, -0.445794, -0.432128, -0.415142, -0.404278, -0.396686, -0.383664, -0.377668, -0.375007, -0.377507", \
            "-0.537176, -0.51601, -0.50228, -0.485037, -0.473946, -0.466088, -0.452622, -0.446375, -0.443537, -0.44592" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075581, 0.126288, 0.131336, 0.51636, 1.263, 2.5074");
          values ("0.098524, 0.107603, 0.124691, 0.125968, 0.21048, 0.218893, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075581, 0.126288, 0.131336, 0.51636, 1.263, 2.5074");
          values ("0.116168, 0.140372, 0.165092, 0.167002, 0.214195, 0.218894, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075581, 0.126288, 0.131336, 0.51636, 1.263, 2.5074");
          values ("0.116168, 0.140372, 0.165092, 0.167002, 0.214195, 0.218894, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.04781, 0.060539, 0.063946, 0.51636, 1.263, 2.5074");
          values ("0.063295, 0.068906, 0.078629, 0.079683, 0.100898, 0.106577, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092757, 0.101167, 0.51636, 1.263, 2.5074");
          values ("0.161238, 0.160761, 0.161854, 0.163599, 0.165258, 0.168612, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.04781, 0.060539, 0.063946, 0.51636, 1.263, 2.5074");
          values ("0.087911, 0.090686, 0.09548, 0.096425, 0.104433, 0.106577, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092757, 0.101167, 0.51636, 1.263, 2.5074");
          values ("0.148237, 0.147451, 0.15312, 0.153876, 0.154595, 0.168612, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.04781, 0.060539, 0.063946, 0.51636, 1.263, 2.5074");
          values ("0.087911, 0.090686, 0.09548, 0.096425, 0.104433, 0.106577, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092757, 0.101167, 0.51636, 1.263, 2.5074");
          values ("0.161238, 0.160761, 0.161854, 0.163599, 0.165258, 0.168612, 0.8606, 2.105, 4.179");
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
            "0.139378, 0.11382, 0.100464, 0.085893, 0.077289, 0.0713, 0.059616, 0.052942, 0.049011, 0.050734", \
            "0.183856, 0.158307, 0.144879, 0.129925, 0.121018, 0.114814, 0.103019, 0.096423, 0.09243, 0.093998", \
            "0.224713, 0.199321, 0.185343, 0.169417, 0.159959, 0.153414, 0.141094, 0.134467, 0.130323, 0.131739", \
            "0.260911, 0.235044, 0.220302, 0.203268, 0.193105, 0.186116, 0.173221, 0.166308, 0.162054, 0.163338", \
            "0.292275, 0.266162, 0.250838, 0.232816, 0.222, 0.214552, 0.200819, 0.193657, 0.189195, 0.190397", \
            "0.333601, 0.307228, 0.291094, 0.271866, 0.260189, 0.252085, 0.237343, 0.229598, 0.224521, 0.225469", \
            "0.370493, 0.34378, 0.327025, 0.306788, 0.294306, 0.285626, 0.26983, 0.261638, 0.256024, 0.256635", \
            "0.435487, 0.408257, 0.390626, 0.368656, 0.3549, 0.345165, 0.327673, 0.318595, 0.312146, 0.31215", \
            "0.527235, 0.499445, 0.480851, 0.457124, 0.441751, 0.430832, 0.411187, 0.401156, 0.393732, 0.39304", \
            "0.60629, 0.578029, 0.558891, 0.534031, 0.517732, 0.506051, 0.484854, 0.473961, 0.466091, 0.464987" \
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
            "-0.102545, -0.085234, -0.0761, -0.06495, -0.057776, -0.05269, -0.043389, -0.038947, -0.037793, -0.0412", \
            "-0.147056, -0.12965, -0.120274, -0.108567, -0.101203, -0.096013, -0.086681, -0.082274, -0.081024, -0.084251", \
            "-0.187436, -0.169365, -0.159342, -0.146998, -0.139256, -0.133783, -0.124287, -0.119919, -0.118567, -0.121762", \
            "-0.221012, -0.202275, -0.191712, -0.178734, -0.170597, -0.164988, -0.155317, -0.150956, -0.149631, -0.152942", \
            "-0.250042, -0.230852, -0.219761, -0.206109, -0.197654, -0.191758, -0.181678, -0.177268, -0.176007, -0.179373", \
            "-0.288072, -0.268307, -0.256597, -0.242161, -0.233126, -0.22693, -0.21627, -0.211539, -0.210095, -0.213451", \
            "-0.321572, -0.301409, -0.289248, -0.274215, -0.264736, -0.25819, -0.246935, -0.241887, -0.240181, -0.243576", \
            "-0.379986, -0.359303, -0.346437, -0.330502, -0.320388, -0.313337, -0.301221, -0.295708, -0.293629, -0.296748", \
            "-0.461776, -0.44073, -0.427302, -0.410586, -0.399943, -0.392361, -0.379467, -0.373455, -0.37084, -0.37351", \
            "-0.530907, -0.509888, -0.496325, -0.479412, -0.468644, -0.460965, -0.447697, -0.441575, -0.438906, -0.441602" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069046, 0.123806, 0.128629, 0.51636, 1.263, 2.5074");
          values ("0.083359, 0.088142, 0.095014, 0.113311, 0.115077, 0.206343, 0.214382, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069046, 0.123806, 0.128629, 0.51636, 1.263, 2.5074");
          values ("0.113284, 0.12385, 0.134524, 0.156196, 0.158379, 0.209849, 0.214382, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069046, 0.123806, 0.128629, 0.51636, 1.263, 2.5074");
          values ("0.113284, 0.12385, 0.134524, 0.156196, 0.158379, 0.209849, 0.214382, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
