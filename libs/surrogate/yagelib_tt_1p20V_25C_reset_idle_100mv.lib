library (yagelib_tt_1p20V_25C_reset_idle_100mv) {
  comment : "Written by yagelib from its own ngspice runs, run 187f356-08dac12e, ageing condition reset_idle_100mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.052029, 0.073858, 0.081326, 0.51636, 1.263, 2.5074");
          values ("0.073349, 0.076307, 0.085103, 0.086715, 0.123097, 0.135543, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.096266, 0.106662, 0.51636, 1.263, 2.5074");
          values ("0.171358, 0.171342, 0.172582, 0.173853, 0.175387, 0.17777, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.052029, 0.073858, 0.081326, 0.51636, 1.263, 2.5074");
          values ("0.120457, 0.121089, 0.123171, 0.124252, 0.132665, 0.135543, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.096266, 0.106662, 0.51636, 1.263, 2.5074");
          values ("0.15074, 0.150841, 0.157829, 0.159013, 0.160443, 0.17777, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.052029, 0.073858, 0.081326, 0.51636, 1.263, 2.5074");
          values ("0.120457, 0.121089, 0.123171, 0.124252, 0.132665, 0.135543, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.096266, 0.106662, 0.51636, 1.263, 2.5074");
          values ("0.171358, 0.171342, 0.172582, 0.173853, 0.175387, 0.17777, 0.8606, 2.105, 4.179");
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
            "0.139218, 0.11481, 0.102227, 0.088693, 0.081306, 0.076574, 0.069413, 0.06756, 0.072172, 0.082896", \
            "0.183677, 0.159268, 0.146606, 0.132686, 0.124923, 0.119985, 0.112827, 0.111073, 0.11561, 0.126222", \
            "0.224558, 0.200139, 0.186904, 0.172051, 0.163708, 0.158489, 0.150786, 0.149011, 0.15338, 0.16393", \
            "0.260676, 0.235848, 0.221821, 0.205787, 0.196772, 0.191056, 0.182755, 0.180685, 0.184916, 0.195413", \
            "0.292253, 0.267011, 0.252377, 0.235291, 0.225587, 0.219356, 0.210172, 0.207794, 0.211875, 0.22234", \
            "0.333953, 0.308276, 0.292797, 0.274422, 0.263735, 0.256874, 0.246465, 0.243433, 0.246846, 0.257044", \
            "0.371124, 0.345087, 0.328956, 0.309426, 0.297885, 0.290375, 0.278754, 0.275099, 0.277819, 0.287724", \
            "0.436723, 0.410053, 0.392919, 0.371463, 0.358521, 0.349857, 0.3362, 0.331299, 0.332716, 0.34199", \
            "0.529391, 0.501961, 0.483718, 0.460241, 0.445562, 0.435443, 0.418939, 0.412465, 0.412162, 0.4201", \
            "0.608929, 0.580964, 0.562122, 0.537387, 0.521514, 0.510403, 0.491725, 0.484068, 0.482501, 0.489369" \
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
            "-0.106914, -0.089506, -0.080439, -0.069968, -0.063949, -0.06011, -0.055507, -0.055953, -0.063232, -0.075368", \
            "-0.151427, -0.13391, -0.124586, -0.113625, -0.107359, -0.103376, -0.098764, -0.099241, -0.106504, -0.118621", \
            "-0.191859, -0.173663, -0.163733, -0.152005, -0.145292, -0.141091, -0.136284, -0.136843, -0.14411, -0.15615", \
            "-0.225627, -0.206816, -0.196266, -0.183862, -0.176757, -0.172299, -0.167276, -0.167908, -0.17531, -0.187448", \
            "-0.254839, -0.235524, -0.224458, -0.21138, -0.203812, -0.199167, -0.193714, -0.194238, -0.201666, -0.213897", \
            "-0.293182, -0.273245, -0.261474, -0.247528, -0.239442, -0.234347, -0.22822, -0.228498, -0.235742, -0.24801", \
            "-0.326896, -0.306561, -0.294306, -0.279717, -0.271072, -0.265591, -0.258791, -0.25872, -0.265748, -0.277896", \
            "-0.385715, -0.364833, -0.351894, -0.336184, -0.326731, -0.320609, -0.31268, -0.3121, -0.318687, -0.330546", \
            "-0.467744, -0.446548, -0.432931, -0.416216, -0.405988, -0.399191, -0.38987, -0.388633, -0.394708, -0.40608", \
            "-0.536781, -0.515614, -0.501881, -0.484805, -0.474246, -0.467085, -0.457115, -0.455618, -0.461632, -0.472802" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.076521, 0.126288, 0.133824, 0.51636, 1.263, 2.5074");
          values ("0.099379, 0.108585, 0.125673, 0.127535, 0.21048, 0.22304, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.076521, 0.126288, 0.133824, 0.51636, 1.263, 2.5074");
          values ("0.117683, 0.142049, 0.166923, 0.169707, 0.216026, 0.22304, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.076521, 0.126288, 0.133824, 0.51636, 1.263, 2.5074");
          values ("0.117683, 0.142049, 0.166923, 0.169707, 0.216026, 0.22304, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.048582, 0.060539, 0.065857, 0.51636, 1.263, 2.5074");
          values ("0.064355, 0.06965, 0.079374, 0.08097, 0.100898, 0.109762, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.097091, 0.107667, 0.51636, 1.263, 2.5074");
          values ("0.168773, 0.168712, 0.170094, 0.171839, 0.175227, 0.179445, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.048582, 0.060539, 0.065857, 0.51636, 1.263, 2.5074");
          values ("0.090545, 0.093068, 0.097463, 0.098894, 0.106416, 0.109762, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.097091, 0.107667, 0.51636, 1.263, 2.5074");
          values ("0.154446, 0.153926, 0.159595, 0.160351, 0.161818, 0.179445, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.048582, 0.060539, 0.065857, 0.51636, 1.263, 2.5074");
          values ("0.090545, 0.093068, 0.097463, 0.098894, 0.106416, 0.109762, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.097091, 0.107667, 0.51636, 1.263, 2.5074");
          values ("0.168773, 0.168712, 0.170094, 0.171839, 0.175227, 0.179445, 0.8606, 2.105, 4.179");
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
            "0.142953, 0.117331, 0.104037, 0.089941, 0.082226, 0.077451, 0.070449, 0.068651, 0.073206, 0.083923", \
            "0.187414, 0.161793, 0.148421, 0.133933, 0.125911, 0.120922, 0.113834, 0.112165, 0.116745, 0.127337", \
            "0.228251, 0.202778, 0.188848, 0.173378, 0.164798, 0.159466, 0.151864, 0.150204, 0.154706, 0.165177", \
            "0.264425, 0.238467, 0.223765, 0.207174, 0.19788, 0.192098, 0.183921, 0.182002, 0.186455, 0.196824", \
            "0.295759, 0.269546, 0.254253, 0.236659, 0.2267, 0.22045, 0.211424, 0.209274, 0.213566, 0.223885", \
            "0.337027, 0.310539, 0.294422, 0.275598, 0.264757, 0.257832, 0.247762, 0.245034, 0.248764, 0.258879", \
            "0.373842, 0.346999, 0.330246, 0.310386, 0.298714, 0.291191, 0.280013, 0.276826, 0.280049, 0.289878", \
            "0.438606, 0.411216, 0.393559, 0.371909, 0.358908, 0.350272, 0.337252, 0.333111, 0.335517, 0.344845", \
            "0.529658, 0.501672, 0.483015, 0.459527, 0.444817, 0.4349, 0.419448, 0.414208, 0.415635, 0.42446", \
            "0.607524, 0.579057, 0.559842, 0.535181, 0.51949, 0.508745, 0.491562, 0.485412, 0.486507, 0.495128" \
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
            "-0.104293, -0.087124, -0.078207, -0.067775, -0.061648, -0.057826, -0.053116, -0.053353, -0.060102, -0.072544", \
            "-0.14857, -0.131266, -0.122109, -0.111212, -0.104985, -0.101091, -0.096363, -0.096675, -0.103449, -0.115732", \
            "-0.188699, -0.170705, -0.160911, -0.149455, -0.142932, -0.138795, -0.133904, -0.134273, -0.141038, -0.153248", \
            "-0.22225, -0.203588, -0.193248, -0.181134, -0.174205, -0.169937, -0.16485, -0.165227, -0.172081, -0.184358", \
            "-0.251412, -0.23231, -0.221424, -0.208539, -0.201203, -0.196605, -0.19107, -0.191401, -0.198388, -0.21068", \
            "-0.289562, -0.269895, -0.258363, -0.244553, -0.236479, -0.231483, -0.225312, -0.225343, -0.232348, -0.244528", \
            "-0.32298, -0.302909, -0.290907, -0.276418, -0.267798, -0.262381, -0.255576, -0.255302, -0.262202, -0.274338", \
            "-0.380917, -0.360299, -0.347576, -0.332172, -0.32289, -0.316923, -0.309081, -0.308348, -0.314641, -0.326702", \
            "-0.461791, -0.440778, -0.427442, -0.411089, -0.4011, -0.394498, -0.385672, -0.38437, -0.390196, -0.401834", \
            "-0.529866, -0.508867, -0.495374, -0.478801, -0.468666, -0.461868, -0.452224, -0.450703, -0.456682, -0.468201" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070055, 0.123806, 0.130843, 0.51636, 1.263, 2.5074");
          values ("0.08424, 0.089044, 0.095929, 0.114226, 0.116759, 0.206343, 0.218072, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070055, 0.123806, 0.130843, 0.51636, 1.263, 2.5074");
          values ("0.114662, 0.125291, 0.136025, 0.157805, 0.160936, 0.211457, 0.218072, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070055, 0.123806, 0.130843, 0.51636, 1.263, 2.5074");
          values ("0.114662, 0.125291, 0.136025, 0.157805, 0.160936, 0.211457, 0.218072, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
