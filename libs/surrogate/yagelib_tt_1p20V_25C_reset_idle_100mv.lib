library (yagelib_tt_1p20V_25C_reset_idle_100mv) {
  comment : "Written by yagelib from its own ngspice runs, run 703630b-aa656da5, ageing condition reset_idle_100mv";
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
}
