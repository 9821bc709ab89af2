library (yagelib_tt_1p20V_25C_reset_idle_36mv) {
  comment : "Written by yagelib from its own ngspice runs, run 187f356-08dac12e, ageing condition reset_idle_36mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.050131, 0.073858, 0.076106, 0.51636, 1.263, 2.5074");
          values ("0.070481, 0.074234, 0.083031, 0.083552, 0.123097, 0.126843, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.088097, 0.089569, 0.095196, 0.51636, 1.263, 2.5074");
          values ("0.156415, 0.155534, 0.1561, 0.157034, 0.157371, 0.15866, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.050131, 0.073858, 0.076106, 0.51636, 1.263, 2.5074");
          values ("0.11246, 0.113733, 0.116483, 0.116832, 0.125977, 0.126843, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.088097, 0.089569, 0.095196, 0.51636, 1.263, 2.5074");
          values ("0.139541, 0.138971, 0.145958, 0.146828, 0.149282, 0.15866, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.050131, 0.073858, 0.076106, 0.51636, 1.263, 2.5074");
          values ("0.11246, 0.113733, 0.116483, 0.116832, 0.125977, 0.126843, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.088097, 0.089569, 0.095196, 0.51636, 1.263, 2.5074");
          values ("0.156415, 0.155534, 0.1561, 0.157034, 0.157371, 0.15866, 0.8606, 2.105, 4.179");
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
            "0.132982, 0.108586, 0.095743, 0.080948, 0.071469, 0.06402, 0.046863, 0.034725, 0.021795, 0.013973", \
            "0.177514, 0.153132, 0.140222, 0.125052, 0.115197, 0.107531, 0.090305, 0.078178, 0.065064, 0.057076", \
            "0.218479, 0.194104, 0.180633, 0.164547, 0.154118, 0.146168, 0.128349, 0.116135, 0.102762, 0.094665", \
            "0.254695, 0.229928, 0.215679, 0.198434, 0.187345, 0.178901, 0.16046, 0.147902, 0.134319, 0.126127", \
            "0.286384, 0.26122, 0.246381, 0.228109, 0.216349, 0.2074, 0.188071, 0.175175, 0.161387, 0.153127", \
            "0.328283, 0.302714, 0.287055, 0.26754, 0.25483, 0.245277, 0.224751, 0.211184, 0.196672, 0.188099", \
            "0.365698, 0.339798, 0.323515, 0.302894, 0.289374, 0.279206, 0.257532, 0.243354, 0.228119, 0.219218", \
            "0.431943, 0.405465, 0.388234, 0.365795, 0.350975, 0.339745, 0.316236, 0.300898, 0.284349, 0.27478", \
            "0.526245, 0.499075, 0.480808, 0.456509, 0.440121, 0.427604, 0.401661, 0.384944, 0.36669, 0.355827", \
            "0.60819, 0.580495, 0.561653, 0.536172, 0.518694, 0.505303, 0.47748, 0.459658, 0.44004, 0.428319" \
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
            "-0.103289, -0.085379, -0.075701, -0.063629, -0.055371, -0.048974, -0.035113, -0.025367, -0.015128, -0.008588", \
            "-0.147883, -0.129887, -0.119971, -0.107437, -0.098944, -0.092402, -0.07847, -0.068649, -0.058257, -0.051655", \
            "-0.188407, -0.16976, -0.159261, -0.145995, -0.137076, -0.130324, -0.11616, -0.106336, -0.09583, -0.089118", \
            "-0.222279, -0.203047, -0.191955, -0.178055, -0.168774, -0.161781, -0.147387, -0.137571, -0.127103, -0.120463", \
            "-0.251606, -0.231905, -0.220327, -0.205803, -0.196094, -0.188938, -0.174123, -0.164152, -0.153629, -0.147065", \
            "-0.29015, -0.269881, -0.257648, -0.242341, -0.232181, -0.224622, -0.209183, -0.198926, -0.188128, -0.181588", \
            "-0.3241, -0.303492, -0.290829, -0.274975, -0.264335, -0.25645, -0.240426, -0.229811, -0.218737, -0.212078", \
            "-0.383519, -0.362488, -0.349258, -0.332495, -0.321224, -0.312845, -0.295948, -0.284878, -0.273304, -0.26639", \
            "-0.467042, -0.445891, -0.432171, -0.414748, -0.403008, -0.394216, -0.376442, -0.364886, -0.35277, -0.345495", \
            "-0.538364, -0.517375, -0.503668, -0.486132, -0.474285, -0.465325, -0.447289, -0.43557, -0.423284, -0.415994" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.074582, 0.126288, 0.128853, 0.51636, 1.263, 2.5074");
          values ("0.097595, 0.106559, 0.123648, 0.124303, 0.21048, 0.214755, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.074582, 0.126288, 0.128853, 0.51636, 1.263, 2.5074");
          values ("0.114666, 0.138697, 0.163264, 0.164244, 0.212368, 0.214755, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.074582, 0.126288, 0.128853, 0.51636, 1.263, 2.5074");
          values ("0.114666, 0.138697, 0.163264, 0.164244, 0.212368, 0.214755, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.047066, 0.060539, 0.062176, 0.51636, 1.263, 2.5074");
          values ("0.062294, 0.068188, 0.077911, 0.078443, 0.100898, 0.103627, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088513, 0.088597, 0.094863, 0.51636, 1.263, 2.5074");
          values ("0.15406, 0.153111, 0.153861, 0.155572, 0.155606, 0.158105, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047066, 0.060539, 0.062176, 0.51636, 1.263, 2.5074");
          values ("0.085306, 0.088388, 0.093644, 0.094121, 0.102597, 0.103627, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088513, 0.088597, 0.094863, 0.51636, 1.263, 2.5074");
          values ("0.142227, 0.141111, 0.14678, 0.147522, 0.147662, 0.158105, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047066, 0.060539, 0.062176, 0.51636, 1.263, 2.5074");
          values ("0.085306, 0.088388, 0.093644, 0.094121, 0.102597, 0.103627, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088513, 0.088597, 0.094863, 0.51636, 1.263, 2.5074");
          values ("0.15406, 0.153111, 0.153861, 0.155572, 0.155606, 0.158105, 0.8606, 2.105, 4.179");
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
            "0.135937, 0.110412, 0.096922, 0.081649, 0.071886, 0.064418, 0.047449, 0.035341, 0.022001, 0.013934", \
            "0.180443, 0.154939, 0.141386, 0.125743, 0.115682, 0.107994, 0.090869, 0.078775, 0.065292, 0.057029", \
            "0.221327, 0.195992, 0.181899, 0.165302, 0.154698, 0.146671, 0.128991, 0.116817, 0.103117, 0.094667", \
            "0.257553, 0.231755, 0.216911, 0.199224, 0.187928, 0.179463, 0.161194, 0.1487, 0.134838, 0.126223", \
            "0.288946, 0.262916, 0.247502, 0.228849, 0.216917, 0.208004, 0.188897, 0.176133, 0.162021, 0.153297", \
            "0.330326, 0.304057, 0.287853, 0.268031, 0.255268, 0.245722, 0.225629, 0.212269, 0.1975, 0.188485", \
            "0.36729, 0.340701, 0.323896, 0.303105, 0.289572, 0.27948, 0.258382, 0.244583, 0.22925, 0.219866", \
            "0.432511, 0.405439, 0.387798, 0.365355, 0.350628, 0.339552, 0.316904, 0.302276, 0.286086, 0.27603", \
            "0.524982, 0.497387, 0.478828, 0.454738, 0.438517, 0.426379, 0.401866, 0.386428, 0.369231, 0.358366", \
            "0.605303, 0.577224, 0.558123, 0.532936, 0.515853, 0.50303, 0.47718, 0.460976, 0.443231, 0.431841" \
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
            "-0.10096, -0.083422, -0.07396, -0.061853, -0.053379, -0.046785, -0.032671, -0.022943, -0.012416, -0.006128", \
            "-0.145561, -0.127912, -0.118199, -0.105555, -0.096921, -0.090212, -0.075934, -0.066243, -0.055615, -0.049145", \
            "-0.186013, -0.167675, -0.157296, -0.14402, -0.135065, -0.12811, -0.113537, -0.103855, -0.09317, -0.086562", \
            "-0.219706, -0.20069, -0.189756, -0.175842, -0.166531, -0.159477, -0.144639, -0.134933, -0.124291, -0.117655", \
            "-0.248833, -0.229379, -0.217926, -0.203357, -0.193751, -0.186427, -0.171147, -0.161384, -0.150769, -0.144121", \
            "-0.286874, -0.266896, -0.254876, -0.239602, -0.229453, -0.221848, -0.206052, -0.195964, -0.185094, -0.178476", \
            "-0.320405, -0.300069, -0.287634, -0.27181, -0.26125, -0.253346, -0.237111, -0.226683, -0.21548, -0.20896", \
            "-0.379159, -0.358324, -0.345199, -0.328547, -0.317489, -0.309221, -0.29226, -0.281344, -0.269734, -0.263093", \
            "-0.46157, -0.440611, -0.427176, -0.410095, -0.398559, -0.389736, -0.372335, -0.36089, -0.348849, -0.34181", \
            "-0.532162, -0.51121, -0.497569, -0.480233, -0.468811, -0.460184, -0.442414, -0.430971, -0.418901, -0.41174" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.067929, 0.123806, 0.126248, 0.51636, 1.263, 2.5074");
          values ("0.082435, 0.087182, 0.094002, 0.112299, 0.113215, 0.206343, 0.210413, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.067929, 0.123806, 0.126248, 0.51636, 1.263, 2.5074");
          values ("0.11183, 0.122318, 0.132919, 0.154466, 0.155598, 0.208118, 0.210413, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.067929, 0.123806, 0.126248, 0.51636, 1.263, 2.5074");
          values ("0.11183, 0.122318, 0.132919, 0.154466, 0.155598, 0.208118, 0.210413, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
