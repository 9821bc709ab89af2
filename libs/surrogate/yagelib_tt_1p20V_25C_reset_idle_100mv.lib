library (yagelib_tt_1p20V_25C_reset_idle_100mv) {
  comment : "Written by yagelib from its own ngspice runs, run 34f5e70-08dac12e, ageing condition reset_idle_100mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.052027, 0.073858, 0.081338, 0.51636, 1.263, 2.5074");
          values ("0.07334, 0.076305, 0.085101, 0.086712, 0.123097, 0.135563, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.096268, 0.106689, 0.51636, 1.263, 2.5074");
          values ("0.171368, 0.171391, 0.172622, 0.173892, 0.175427, 0.177816, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.052027, 0.073858, 0.081338, 0.51636, 1.263, 2.5074");
          values ("0.120486, 0.121105, 0.123187, 0.124267, 0.132681, 0.135564, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.096268, 0.106689, 0.51636, 1.263, 2.5074");
          values ("0.150764, 0.150844, 0.157831, 0.159016, 0.160447, 0.177815, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.052027, 0.073858, 0.081338, 0.51636, 1.263, 2.5074");
          values ("0.120486, 0.121105, 0.123187, 0.124267, 0.132681, 0.135564, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.096268, 0.106689, 0.51636, 1.263, 2.5074");
          values ("0.171368, 0.171391, 0.172622, 0.173892, 0.175427, 0.177816, 0.8606, 2.105, 4.179");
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
            "0.139276, 0.114841, 0.102241, 0.088693, 0.081308, 0.076579, 0.069414, 0.067564, 0.072136, 0.082866", \
            "0.183711, 0.159278, 0.146603, 0.132674, 0.124916, 0.119984, 0.11283, 0.111089, 0.115592, 0.126209", \
            "0.224576, 0.200135, 0.186889, 0.172031, 0.163695, 0.158485, 0.150793, 0.149038, 0.153375, 0.163926", \
            "0.260683, 0.235836, 0.221799, 0.205763, 0.196756, 0.19105, 0.182765, 0.180721, 0.184921, 0.195413", \
            "0.292253, 0.266994, 0.252352, 0.235264, 0.225569, 0.219349, 0.210184, 0.207836, 0.211886, 0.222341", \
            "0.333948, 0.308256, 0.292769, 0.274394, 0.263716, 0.256867, 0.246479, 0.243483, 0.246862, 0.25704", \
            "0.371117, 0.345066, 0.328926, 0.309396, 0.297864, 0.290365, 0.278769, 0.275152, 0.277836, 0.287714", \
            "0.436713, 0.410027, 0.392885, 0.371426, 0.358492, 0.349839, 0.336214, 0.331356, 0.332734, 0.341977", \
            "0.529371, 0.501923, 0.483671, 0.460189, 0.44552, 0.435416, 0.418959, 0.412527, 0.412197, 0.420125", \
            "0.608948, 0.580959, 0.562103, 0.537357, 0.521491, 0.510396, 0.491757, 0.484104, 0.48251, 0.489395" \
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
            "-0.106826, -0.089356, -0.080309, -0.069937, -0.063931, -0.060186, -0.055634, -0.056031, -0.063078, -0.075426", \
            "-0.151347, -0.133762, -0.124454, -0.113589, -0.107335, -0.10345, -0.098908, -0.099347, -0.106379, -0.118678", \
            "-0.191788, -0.173518, -0.163599, -0.15196, -0.145258, -0.141158, -0.136434, -0.136966, -0.144004, -0.156212", \
            "-0.225564, -0.206671, -0.196127, -0.183804, -0.176708, -0.172351, -0.167423, -0.168038, -0.175217, -0.187518", \
            "-0.254779, -0.235376, -0.224309, -0.211305, -0.203743, -0.199199, -0.193852, -0.194367, -0.201579, -0.213978", \
            "-0.293118, -0.273083, -0.261303, -0.247419, -0.239334, -0.234341, -0.228336, -0.228616, -0.235657, -0.248107", \
            "-0.326817, -0.306373, -0.294101, -0.279564, -0.270918, -0.26554, -0.258881, -0.258825, -0.26566, -0.278008", \
            "-0.385565, -0.36456, -0.351593, -0.335925, -0.32647, -0.320463, -0.312729, -0.312194, -0.31859, -0.33067", \
            "-0.467406, -0.446079, -0.432433, -0.415767, -0.405562, -0.398917, -0.389922, -0.38878, -0.394607, -0.406152", \
            "-0.536308, -0.515004, -0.501236, -0.484208, -0.473682, -0.466691, -0.457113, -0.455711, -0.461407, -0.472731" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.076512, 0.126288, 0.133818, 0.51636, 1.263, 2.5074");
          values ("0.099381, 0.108575, 0.125664, 0.12752, 0.21048, 0.22303, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.076512, 0.126288, 0.133818, 0.51636, 1.263, 2.5074");
          values ("0.117682, 0.14205, 0.166918, 0.169695, 0.216022, 0.22303, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.076512, 0.126288, 0.133818, 0.51636, 1.263, 2.5074");
          values ("0.117682, 0.14205, 0.166918, 0.169695, 0.216022, 0.22303, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.048582, 0.060539, 0.065887, 0.51636, 1.263, 2.5074");
          values ("0.064347, 0.069651, 0.079374, 0.08097, 0.100898, 0.109812, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.097127, 0.10769, 0.51636, 1.263, 2.5074");
          values ("0.168803, 0.168739, 0.170124, 0.171869, 0.175271, 0.179484, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.048582, 0.060539, 0.065887, 0.51636, 1.263, 2.5074");
          values ("0.09059, 0.093098, 0.097495, 0.098925, 0.106448, 0.109812, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.097127, 0.10769, 0.51636, 1.263, 2.5074");
          values ("0.154455, 0.15398, 0.159649, 0.160405, 0.161879, 0.179483, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.048582, 0.060539, 0.065887, 0.51636, 1.263, 2.5074");
          values ("0.09059, 0.093098, 0.097495, 0.098925, 0.106448, 0.109812, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.097127, 0.10769, 0.51636, 1.263, 2.5074");
          values ("0.168803, 0.168739, 0.170124, 0.171869, 0.175271, 0.179484, 0.8606, 2.105, 4.179");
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
            "0.14297, 0.117323, 0.104021, 0.089943, 0.082261, 0.077512, 0.070486, 0.068652, 0.073177, 0.083933", \
            "0.18743, 0.161783, 0.148403, 0.133933, 0.125945, 0.120984, 0.113883, 0.112182, 0.116727, 0.127365", \
            "0.228268, 0.202769, 0.188831, 0.173378, 0.164832, 0.159529, 0.151923, 0.150233, 0.154696, 0.165217", \
            "0.264445, 0.238462, 0.223751, 0.207176, 0.197915, 0.192162, 0.183987, 0.182041, 0.186452, 0.196872", \
            "0.295785, 0.269545, 0.254243, 0.236663, 0.226736, 0.220514, 0.211495, 0.209319, 0.213568, 0.223938", \
            "0.337063, 0.310548, 0.29442, 0.275605, 0.264793, 0.257895, 0.247836, 0.245085, 0.248773, 0.258936", \
            "0.373889, 0.347018, 0.330252, 0.310397, 0.298749, 0.291251, 0.280086, 0.276879, 0.280065, 0.289936", \
            "0.438672, 0.411253, 0.393579, 0.371924, 0.358936, 0.350318, 0.337311, 0.33316, 0.335549, 0.344903", \
            "0.52973, 0.501717, 0.483042, 0.459536, 0.444826, 0.434915, 0.419477, 0.414243, 0.415705, 0.424518", \
            "0.607561, 0.579081, 0.559856, 0.535185, 0.519494, 0.508755, 0.491586, 0.485441, 0.486586, 0.495131" \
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
            "-0.104163, -0.087065, -0.078221, -0.067862, -0.061718, -0.057852, -0.052894, -0.053152, -0.060209, -0.072521", \
            "-0.148637, -0.131434, -0.12234, -0.111415, -0.10508, -0.101116, -0.096167, -0.096514, -0.103522, -0.11566", \
            "-0.188971, -0.171092, -0.161342, -0.149765, -0.143046, -0.138798, -0.133712, -0.13414, -0.141087, -0.1532", \
            "-0.222495, -0.203935, -0.193633, -0.181404, -0.174278, -0.16989, -0.164643, -0.16511, -0.172116, -0.184353", \
            "-0.251464, -0.232437, -0.221592, -0.208666, -0.201207, -0.196522, -0.190868, -0.191308, -0.198405, -0.210705", \
            "-0.289389, -0.26976, -0.258273, -0.244522, -0.236452, -0.231446, -0.225194, -0.225333, -0.232275, -0.244576", \
            "-0.322764, -0.302708, -0.290743, -0.276348, -0.267797, -0.262413, -0.255527, -0.255354, -0.262052, -0.274402", \
            "-0.380861, -0.360222, -0.347494, -0.332094, -0.322821, -0.316862, -0.308996, -0.308335, -0.314674, -0.326766", \
            "-0.461854, -0.440759, -0.42738, -0.411034, -0.401087, -0.394475, -0.385605, -0.384378, -0.390187, -0.401823", \
            "-0.529732, -0.508611, -0.495044, -0.478402, -0.468242, -0.461458, -0.452085, -0.450741, -0.456534, -0.468101" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070091, 0.123806, 0.130874, 0.51636, 1.263, 2.5074");
          values ("0.084225, 0.089049, 0.095962, 0.114258, 0.116818, 0.206343, 0.218123, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070091, 0.123806, 0.130874, 0.51636, 1.263, 2.5074");
          values ("0.114647, 0.125287, 0.13603, 0.157827, 0.160992, 0.21148, 0.218123, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070091, 0.123806, 0.130874, 0.51636, 1.263, 2.5074");
          values ("0.114647, 0.125287, 0.13603, 0.157827, 0.160992, 0.21148, 0.218123, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
