library (yagelib_tt_1p20V_25C_reset_idle_100mv) {
  comment : "Written by yagelib from its own ngspice runs, run 65ce32e-6a85642f, ageing condition reset_idle_100mv";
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
            "0.13922, 0.114816, 0.102235, 0.088698, 0.081304, 0.076564, 0.069405, 0.067568, 0.072185, 0.082897", \
            "0.183671, 0.15927, 0.146614, 0.132695, 0.124928, 0.119986, 0.11283, 0.11109, 0.115623, 0.126219", \
            "0.224547, 0.200138, 0.18691, 0.172062, 0.163718, 0.158496, 0.150797, 0.149034, 0.153391, 0.163922", \
            "0.260661, 0.235845, 0.221826, 0.2058, 0.196786, 0.191068, 0.182772, 0.180712, 0.184925, 0.195401", \
            "0.292236, 0.267007, 0.252382, 0.235305, 0.225602, 0.21937, 0.210191, 0.207823, 0.211882, 0.222324", \
            "0.333937, 0.308273, 0.292802, 0.274436, 0.263751, 0.25689, 0.246485, 0.243462, 0.24685, 0.257021", \
            "0.371113, 0.345087, 0.328963, 0.30944, 0.2979, 0.290389, 0.278772, 0.275126, 0.27782, 0.287695", \
            "0.436733, 0.410066, 0.392934, 0.371478, 0.358533, 0.349866, 0.336212, 0.33132, 0.332719, 0.341954", \
            "0.529442, 0.502, 0.483748, 0.460258, 0.44557, 0.435447, 0.418947, 0.412479, 0.412187, 0.42007", \
            "0.608974, 0.580986, 0.562128, 0.537374, 0.521495, 0.510387, 0.491714, 0.484049, 0.482544, 0.489364" \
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
            "-0.106928, -0.089487, -0.08031, -0.070051, -0.063961, -0.060139, -0.05553, -0.055958, -0.063164, -0.075385", \
            "-0.151437, -0.133885, -0.124451, -0.113702, -0.107365, -0.103399, -0.098783, -0.099244, -0.106444, -0.118648", \
            "-0.191864, -0.173634, -0.163594, -0.152078, -0.145294, -0.141112, -0.136303, -0.136849, -0.144058, -0.156184", \
            "-0.225627, -0.206782, -0.196123, -0.183931, -0.176758, -0.17232, -0.167298, -0.167918, -0.175265, -0.187487", \
            "-0.254833, -0.235485, -0.22431, -0.211447, -0.203812, -0.199189, -0.193742, -0.194255, -0.201628, -0.21394", \
            "-0.293168, -0.273199, -0.261321, -0.247591, -0.239443, -0.234372, -0.228258, -0.228523, -0.235709, -0.248055", \
            "-0.326875, -0.306508, -0.294146, -0.279777, -0.271074, -0.26562, -0.258839, -0.258754, -0.265718, -0.277943", \
            "-0.385681, -0.364767, -0.351721, -0.336236, -0.326728, -0.32064, -0.312739, -0.312139, -0.318649, -0.330593", \
            "-0.467697, -0.446461, -0.432734, -0.416238, -0.405956, -0.399196, -0.389912, -0.388649, -0.394638, -0.406127", \
            "-0.536746, -0.515522, -0.501666, -0.484792, -0.474171, -0.467045, -0.457125, -0.455615, -0.461543, -0.47282" \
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
            "0.142953, 0.117331, 0.104037, 0.089941, 0.082226, 0.077452, 0.070449, 0.068651, 0.073206, 0.083923", \
            "0.187414, 0.161793, 0.148421, 0.133933, 0.125911, 0.120922, 0.113834, 0.112165, 0.116745, 0.127337", \
            "0.228251, 0.202778, 0.188848, 0.173378, 0.164798, 0.159466, 0.151864, 0.150204, 0.154706, 0.165177", \
            "0.264425, 0.238467, 0.223765, 0.207174, 0.19788, 0.192098, 0.183921, 0.182002, 0.186455, 0.196824", \
            "0.295759, 0.269546, 0.254253, 0.236659, 0.2267, 0.22045, 0.211425, 0.209274, 0.213566, 0.223885", \
            "0.337027, 0.310539, 0.294422, 0.275598, 0.264757, 0.257832, 0.247762, 0.245034, 0.248764, 0.258879", \
            "0.373842, 0.346999, 0.330246, 0.310386, 0.298714, 0.291191, 0.280014, 0.276826, 0.280049, 0.289878", \
            "0.438606, 0.411216, 0.393559, 0.371909, 0.358908, 0.350272, 0.337252, 0.333111, 0.335517, 0.344845", \
            "0.529658, 0.501672, 0.483015, 0.459527, 0.444817, 0.434899, 0.419448, 0.414208, 0.415634, 0.424459", \
            "0.607524, 0.579057, 0.559842, 0.535181, 0.51949, 0.508745, 0.491561, 0.485412, 0.486507, 0.495127" \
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
            "-0.10428, -0.087074, -0.078164, -0.067779, -0.061644, -0.057832, -0.053107, -0.053345, -0.060358, -0.072544", \
            "-0.148876, -0.131553, -0.122381, -0.111403, -0.105049, -0.101112, -0.096341, -0.096662, -0.10369, -0.115759", \
            "-0.189279, -0.171273, -0.161437, -0.14979, -0.143033, -0.138792, -0.133842, -0.134241, -0.141256, -0.153334", \
            "-0.222833, -0.204146, -0.193755, -0.181447, -0.174271, -0.169876, -0.164731, -0.165167, -0.172276, -0.184493", \
            "-0.251806, -0.232655, -0.221723, -0.208717, -0.201201, -0.196501, -0.190926, -0.191332, -0.198554, -0.210832", \
            "-0.289709, -0.269968, -0.258403, -0.244581, -0.236454, -0.231429, -0.225229, -0.225329, -0.232413, -0.244671", \
            "-0.323049, -0.302898, -0.290869, -0.276421, -0.267822, -0.262419, -0.255568, -0.255346, -0.262192, -0.274466", \
            "-0.381072, -0.360381, -0.347623, -0.332219, -0.322923, -0.31695, -0.309086, -0.308355, -0.314853, -0.326808", \
            "-0.461957, -0.44087, -0.427511, -0.411226, -0.401281, -0.39465, -0.385687, -0.384357, -0.390422, -0.401919", \
            "-0.53001, -0.508937, -0.495421, -0.478877, -0.468727, -0.461909, -0.452347, -0.450873, -0.456945, -0.468166" \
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
          index_1 ("0.0186, 0.038031, 0.057463, 0.061611, 0.094577, 0.104473, 0.104486, 0.51636, 1.263, 2.5074");
          values ("0.096131, 0.095455, 0.101413, 0.102685, 0.157628, 0.174122, 0.174143, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.094319, 0.09432, 0.105927, 0.105945, 0.51636, 1.263, 2.5074");
          values ("0.171548, 0.171681, 0.172848, 0.17398, 0.174728, 0.174728, 0.176572, 0.176575, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.061611, 0.094577, 0.104473, 0.104486, 0.51636, 1.263, 2.5074");
          values ("0.159026, 0.15933, 0.161001, 0.16216, 0.171373, 0.174139, 0.174143, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.094319, 0.09432, 0.105927, 0.105945, 0.51636, 1.263, 2.5074");
          values ("0.146288, 0.146979, 0.154437, 0.1561, 0.1572, 0.1572, 0.176545, 0.176575, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!SCD&SCE";
        sdf_cond : "~SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.061611, 0.094577, 0.104473, 0.104486, 0.51636, 1.263, 2.5074");
          values ("0.096131, 0.095454, 0.101413, 0.102685, 0.157628, 0.174122, 0.174143, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.094319, 0.09432, 0.105927, 0.105945, 0.51636, 1.263, 2.5074");
          values ("0.171583, 0.171681, 0.172821, 0.173953, 0.174701, 0.174701, 0.176545, 0.176575, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.061611, 0.094577, 0.104473, 0.104486, 0.51636, 1.263, 2.5074");
          values ("0.159034, 0.159311, 0.160984, 0.162143, 0.171356, 0.174122, 0.174143, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.094319, 0.09432, 0.105927, 0.105945, 0.51636, 1.263, 2.5074");
          values ("0.146277, 0.146977, 0.154435, 0.156099, 0.157199, 0.1572, 0.176545, 0.176575, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.061611, 0.094577, 0.104473, 0.104486, 0.51636, 1.263, 2.5074");
          values ("0.159034, 0.15933, 0.161001, 0.16216, 0.171373, 0.174139, 0.174143, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.094319, 0.09432, 0.105927, 0.105945, 0.51636, 1.263, 2.5074");
          values ("0.171583, 0.171681, 0.172848, 0.17398, 0.174728, 0.174728, 0.176572, 0.176575, 0.8606, 2.105, 4.179");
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
            "0.13678, 0.113513, 0.101578, 0.088658, 0.081648, 0.077255, 0.070865, 0.069474, 0.074438, 0.085594", \
            "0.180567, 0.157264, 0.145136, 0.13186, 0.124482, 0.119859, 0.113388, 0.112067, 0.116977, 0.127992", \
            "0.221243, 0.197825, 0.185114, 0.170833, 0.162911, 0.157946, 0.151038, 0.14959, 0.154465, 0.165372", \
            "0.257092, 0.233185, 0.219747, 0.204336, 0.195776, 0.190343, 0.182762, 0.181135, 0.185907, 0.196713", \
            "0.288506, 0.264235, 0.25004, 0.233628, 0.224357, 0.218481, 0.210108, 0.20814, 0.212718, 0.223488", \
            "0.329908, 0.305258, 0.290268, 0.272531, 0.262379, 0.255832, 0.246213, 0.243628, 0.247601, 0.258118", \
            "0.36689, 0.341802, 0.326186, 0.307339, 0.296375, 0.289182, 0.278445, 0.275205, 0.278477, 0.288654", \
            "0.431998, 0.406324, 0.38965, 0.36906, 0.356749, 0.348527, 0.335748, 0.331219, 0.333243, 0.342739", \
            "0.524233, 0.497848, 0.480212, 0.457625, 0.443621, 0.434007, 0.418373, 0.412099, 0.412377, 0.420703", \
            "0.603667, 0.576793, 0.558593, 0.534726, 0.519628, 0.509009, 0.491227, 0.483637, 0.482677, 0.489945" \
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
            "0.13671, 0.113425, 0.101578, 0.088658, 0.081648, 0.077214, 0.070865, 0.069474, 0.074412, 0.085594", \
            "0.180496, 0.157172, 0.145136, 0.13186, 0.124443, 0.119859, 0.113388, 0.112067, 0.116951, 0.127992", \
            "0.221173, 0.19773, 0.185114, 0.170832, 0.162911, 0.157905, 0.150988, 0.14959, 0.154465, 0.165372", \
            "0.257022, 0.23315, 0.219747, 0.204335, 0.195776, 0.190302, 0.18271, 0.181135, 0.18588, 0.196713", \
            "0.288437, 0.264135, 0.25004, 0.233628, 0.224357, 0.21844, 0.210054, 0.20814, 0.21269, 0.223488", \
            "0.329904, 0.305155, 0.290268, 0.27253, 0.262339, 0.255791, 0.246213, 0.243628, 0.247601, 0.258118", \
            "0.366795, 0.34176, 0.326175, 0.307339, 0.296375, 0.289182, 0.278434, 0.275205, 0.278477, 0.288654", \
            "0.431957, 0.406212, 0.389646, 0.36906, 0.356749, 0.348527, 0.33574, 0.331213, 0.333243, 0.342722", \
            "0.524225, 0.497707, 0.480212, 0.457625, 0.443621, 0.433982, 0.418323, 0.412099, 0.412377, 0.420703", \
            "0.603632, 0.576752, 0.558571, 0.534726, 0.519623, 0.509003, 0.491227, 0.483613, 0.482677, 0.489945" \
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
            "0.13678, 0.113513, 0.10151, 0.088628, 0.081625, 0.077255, 0.070848, 0.069473, 0.074438, 0.085545", \
            "0.180567, 0.157264, 0.145131, 0.131798, 0.124482, 0.119838, 0.113373, 0.112003, 0.116977, 0.127942", \
            "0.221243, 0.197825, 0.185109, 0.170833, 0.162888, 0.157946, 0.151038, 0.149589, 0.154429, 0.165322", \
            "0.257092, 0.233185, 0.219742, 0.204336, 0.195753, 0.190343, 0.182762, 0.181134, 0.185907, 0.196662", \
            "0.288506, 0.264235, 0.250035, 0.233566, 0.224334, 0.218481, 0.210108, 0.208139, 0.212718, 0.223437", \
            "0.329908, 0.305258, 0.290263, 0.272531, 0.262379, 0.255832, 0.246207, 0.243627, 0.247567, 0.258065", \
            "0.36689, 0.341802, 0.326186, 0.307294, 0.296305, 0.289176, 0.278445, 0.275157, 0.27846, 0.288617", \
            "0.431998, 0.406324, 0.38965, 0.369008, 0.356734, 0.348513, 0.335748, 0.331219, 0.333221, 0.342739", \
            "0.524233, 0.497848, 0.480192, 0.457554, 0.443582, 0.434007, 0.418373, 0.412082, 0.412333, 0.420633", \
            "0.603667, 0.576793, 0.558593, 0.534702, 0.519628, 0.509009, 0.491193, 0.483637, 0.482676, 0.489921" \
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
            "-0.110179, -0.092108, -0.082739, -0.072307, -0.066553, -0.06305, -0.058591, -0.059177, -0.066345, -0.079119", \
            "-0.154049, -0.135842, -0.126203, -0.115246, -0.10921, -0.105505, -0.101007, -0.10161, -0.108764, -0.121411", \
            "-0.194398, -0.175503, -0.165262, -0.153455, -0.146973, -0.143039, -0.138344, -0.138953, -0.146067, -0.158564", \
            "-0.228262, -0.208758, -0.197851, -0.185366, -0.178442, -0.174311, -0.16934, -0.169961, -0.177157, -0.189649", \
            "-0.257521, -0.23751, -0.226109, -0.21297, -0.205628, -0.201208, -0.19585, -0.19639, -0.203543, -0.216046", \
            "-0.295953, -0.275314, -0.263295, -0.249307, -0.24136, -0.236542, -0.230508, -0.230649, -0.23765, -0.25012", \
            "-0.329734, -0.308735, -0.296158, -0.281538, -0.273068, -0.267879, -0.261259, -0.261038, -0.267746, -0.280087", \
            "-0.388512, -0.367123, -0.353856, -0.338142, -0.328911, -0.32316, -0.31548, -0.314635, -0.32086, -0.332902", \
            "-0.470656, -0.449073, -0.435158, -0.418359, -0.40823, -0.401707, -0.392821, -0.391331, -0.397041, -0.40876", \
            "-0.540501, -0.518979, -0.504906, -0.487447, -0.476755, -0.469834, -0.460228, -0.458517, -0.46428, -0.475704" \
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
            "-0.110179, -0.092108, -0.082739, -0.072307, -0.066553, -0.06305, -0.058591, -0.059177, -0.066345, -0.079119", \
            "-0.154049, -0.135842, -0.126203, -0.115246, -0.10921, -0.105505, -0.101007, -0.10161, -0.108764, -0.121411", \
            "-0.194398, -0.175503, -0.165262, -0.153455, -0.146973, -0.143039, -0.138344, -0.138953, -0.146067, -0.158564", \
            "-0.228262, -0.208758, -0.197851, -0.185366, -0.178442, -0.174311, -0.16934, -0.169961, -0.177157, -0.189649", \
            "-0.257521, -0.23751, -0.226109, -0.21297, -0.205628, -0.201208, -0.19585, -0.19639, -0.203543, -0.216046", \
            "-0.295953, -0.275314, -0.263295, -0.249307, -0.24136, -0.236542, -0.230508, -0.230649, -0.23765, -0.25012", \
            "-0.329734, -0.308735, -0.296158, -0.281538, -0.273068, -0.267879, -0.261259, -0.261038, -0.267746, -0.280087", \
            "-0.388512, -0.367123, -0.353856, -0.338142, -0.328911, -0.32316, -0.31548, -0.314635, -0.32086, -0.332902", \
            "-0.470656, -0.449073, -0.435158, -0.418359, -0.40823, -0.401707, -0.392821, -0.391331, -0.397041, -0.40876", \
            "-0.540501, -0.518979, -0.504906, -0.487447, -0.476755, -0.469834, -0.460228, -0.458517, -0.46428, -0.475704" \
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
            "-0.110179, -0.092108, -0.082739, -0.072307, -0.066553, -0.06305, -0.058591, -0.059177, -0.066345, -0.079119", \
            "-0.154049, -0.135842, -0.126203, -0.115246, -0.10921, -0.105505, -0.101007, -0.10161, -0.108764, -0.121411", \
            "-0.194398, -0.175503, -0.165262, -0.153455, -0.146973, -0.143039, -0.138344, -0.138953, -0.146067, -0.158564", \
            "-0.228262, -0.208758, -0.197851, -0.185366, -0.178442, -0.174311, -0.16934, -0.169961, -0.177157, -0.189649", \
            "-0.257521, -0.23751, -0.226109, -0.21297, -0.205628, -0.201208, -0.19585, -0.19639, -0.203543, -0.216046", \
            "-0.295953, -0.275314, -0.263295, -0.249307, -0.24136, -0.236542, -0.230508, -0.230649, -0.23765, -0.25012", \
            "-0.329734, -0.308735, -0.296158, -0.281538, -0.273068, -0.267879, -0.261259, -0.261038, -0.267746, -0.280087", \
            "-0.388512, -0.367123, -0.353856, -0.338142, -0.328911, -0.32316, -0.31548, -0.314635, -0.32086, -0.332902", \
            "-0.470656, -0.449073, -0.435158, -0.418359, -0.40823, -0.401707, -0.392821, -0.391331, -0.397041, -0.40876", \
            "-0.540501, -0.518979, -0.504906, -0.487447, -0.476755, -0.469834, -0.460228, -0.458517, -0.46428, -0.475704" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.081702, 0.12702, 0.134118, 0.51636, 1.263, 2.5074");
          values ("0.110005, 0.118419, 0.13474, 0.13617, 0.2117, 0.22353, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.081702, 0.12702, 0.134118, 0.51636, 1.263, 2.5074");
          values ("0.118566, 0.145178, 0.172385, 0.174844, 0.216937, 0.22353, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.081702, 0.12702, 0.134118, 0.51636, 1.263, 2.5074");
          values ("0.118566, 0.145178, 0.172385, 0.174844, 0.216937, 0.22353, 0.8606, 2.105, 4.179");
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
