library (yagelib_tt_1p20V_25C_clock_parked_high) {
  comment : "Written by yagelib from its own ngspice runs, run 65ce32e-6a85642f, ageing condition clock_parked_high";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.053549, 0.073858, 0.081081, 0.51636, 1.263, 2.5074");
          values ("0.075361, 0.077967, 0.086764, 0.089248, 0.123097, 0.135135, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087564, 0.089569, 0.092518, 0.51636, 1.263, 2.5074");
          values ("0.153407, 0.15219, 0.15225, 0.153061, 0.153521, 0.154197, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053549, 0.073858, 0.081081, 0.51636, 1.263, 2.5074");
          values ("0.118561, 0.119981, 0.122857, 0.124523, 0.132351, 0.135135, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087564, 0.089569, 0.092518, 0.51636, 1.263, 2.5074");
          values ("0.139141, 0.138196, 0.145184, 0.14594, 0.149282, 0.154197, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053549, 0.073858, 0.081081, 0.51636, 1.263, 2.5074");
          values ("0.118561, 0.119981, 0.122857, 0.124523, 0.132351, 0.135135, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087564, 0.089569, 0.092518, 0.51636, 1.263, 2.5074");
          values ("0.153407, 0.15219, 0.15225, 0.153061, 0.153521, 0.154197, 0.8606, 2.105, 4.179");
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
            "0.134558, 0.109912, 0.09677, 0.081256, 0.070933, 0.062551, 0.042337, 0.026901, 0.007388, -0.007353", \
            "0.179232, 0.154607, 0.141404, 0.125522, 0.114824, 0.106221, 0.085906, 0.070447, 0.050722, 0.03578", \
            "0.220303, 0.195691, 0.181933, 0.165142, 0.153871, 0.144982, 0.124047, 0.10847, 0.088465, 0.073383", \
            "0.256588, 0.231591, 0.21706, 0.199118, 0.18719, 0.177804, 0.156224, 0.140278, 0.120046, 0.104844", \
            "0.288314, 0.262926, 0.24781, 0.228848, 0.216251, 0.20636, 0.183874, 0.167565, 0.147117, 0.131826", \
            "0.330207, 0.304422, 0.288493, 0.268299, 0.254758, 0.244263, 0.220558, 0.203551, 0.182368, 0.16674", \
            "0.367549, 0.341441, 0.324894, 0.303606, 0.289262, 0.278156, 0.253289, 0.235646, 0.213736, 0.197765", \
            "0.433478, 0.406804, 0.389323, 0.36624, 0.350616, 0.338459, 0.311748, 0.292906, 0.269686, 0.253034", \
            "0.526908, 0.49956, 0.481065, 0.456167, 0.439017, 0.425608, 0.396482, 0.376199, 0.351274, 0.333359", \
            "0.607829, 0.579974, 0.560926, 0.534897, 0.51671, 0.502469, 0.471491, 0.450014, 0.423706, 0.405049" \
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
            "-0.10402, -0.085776, -0.075923, -0.062942, -0.054049, -0.046647, -0.02955, -0.016218, 0.000461, 0.013682", \
            "-0.14881, -0.130475, -0.120381, -0.106927, -0.097786, -0.090225, -0.073012, -0.059566, -0.042692, -0.029357", \
            "-0.189485, -0.170497, -0.159815, -0.145621, -0.136044, -0.128262, -0.110779, -0.097296, -0.080273, -0.066784", \
            "-0.223464, -0.203888, -0.192612, -0.177778, -0.167831, -0.159799, -0.142054, -0.128551, -0.111537, -0.098082", \
            "-0.252857, -0.23281, -0.221045, -0.205582, -0.195202, -0.187, -0.168809, -0.155126, -0.138036, -0.124629", \
            "-0.291421, -0.270805, -0.258384, -0.242134, -0.231296, -0.222684, -0.203842, -0.189846, -0.172458, -0.159045", \
            "-0.325307, -0.304351, -0.291499, -0.2747, -0.263379, -0.254437, -0.234992, -0.22062, -0.202945, -0.189399", \
            "-0.384378, -0.362998, -0.349578, -0.331868, -0.319916, -0.310478, -0.290148, -0.275304, -0.257134, -0.243347", \
            "-0.466892, -0.445385, -0.43147, -0.413097, -0.400677, -0.39083, -0.369634, -0.354307, -0.335628, -0.321561", \
            "-0.537097, -0.515733, -0.501818, -0.483314, -0.470781, -0.460766, -0.43932, -0.423822, -0.404936, -0.39087" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075404, 0.126288, 0.130407, 0.51636, 1.263, 2.5074");
          values ("0.098368, 0.107419, 0.124507, 0.125674, 0.21048, 0.217345, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075404, 0.126288, 0.130407, 0.51636, 1.263, 2.5074");
          values ("0.115596, 0.139737, 0.164408, 0.166153, 0.213512, 0.217345, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075404, 0.126288, 0.130407, 0.51636, 1.263, 2.5074");
          values ("0.115596, 0.139737, 0.164408, 0.166153, 0.213512, 0.217345, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.049776, 0.060539, 0.065851, 0.51636, 1.263, 2.5074");
          values ("0.066084, 0.070803, 0.080526, 0.08296, 0.100898, 0.109752, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088328, 0.088597, 0.091811, 0.51636, 1.263, 2.5074");
          values ("0.151019, 0.149746, 0.149992, 0.151629, 0.151736, 0.153018, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.049776, 0.060539, 0.065851, 0.51636, 1.263, 2.5074");
          values ("0.089819, 0.092651, 0.097457, 0.099639, 0.10641, 0.109752, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088328, 0.088597, 0.091811, 0.51636, 1.263, 2.5074");
          values ("0.142293, 0.140835, 0.146504, 0.147213, 0.147662, 0.153018, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.049776, 0.060539, 0.065851, 0.51636, 1.263, 2.5074");
          values ("0.089819, 0.092651, 0.097457, 0.099639, 0.10641, 0.109752, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088328, 0.088597, 0.091811, 0.51636, 1.263, 2.5074");
          values ("0.151019, 0.149746, 0.149992, 0.151629, 0.151736, 0.153018, 0.8606, 2.105, 4.179");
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
            "0.137893, 0.112108, 0.098308, 0.08229, 0.07165, 0.063211, 0.043073, 0.027602, 0.007615, -0.007504", \
            "0.182548, 0.156785, 0.142924, 0.126532, 0.115585, 0.106916, 0.086578, 0.07109, 0.050953, 0.035625", \
            "0.223548, 0.197956, 0.183555, 0.166207, 0.154711, 0.145693, 0.124763, 0.109167, 0.088808, 0.07328", \
            "0.259857, 0.233806, 0.218654, 0.200216, 0.188023, 0.178559, 0.157005, 0.141063, 0.120539, 0.104835", \
            "0.291303, 0.265022, 0.249303, 0.229899, 0.217066, 0.207146, 0.184725, 0.168488, 0.147712, 0.131889", \
            "0.332705, 0.30619, 0.289684, 0.269113, 0.255447, 0.244886, 0.221441, 0.204574, 0.183137, 0.167011", \
            "0.369628, 0.342798, 0.325696, 0.30416, 0.289723, 0.278611, 0.254128, 0.236794, 0.214787, 0.19828", \
            "0.4346, 0.407301, 0.389372, 0.366197, 0.35057, 0.338469, 0.31239, 0.294172, 0.271284, 0.254087", \
            "0.526306, 0.498503, 0.479675, 0.454883, 0.437779, 0.424623, 0.396632, 0.377509, 0.353525, 0.335496", \
            "0.605687, 0.577417, 0.558062, 0.532202, 0.514259, 0.50043, 0.47107, 0.451072, 0.426389, 0.407841" \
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
            "-0.101531, -0.083629, -0.073923, -0.060923, -0.051951, -0.044454, -0.026919, -0.013515, 0.003365, 0.016547", \
            "-0.146354, -0.128356, -0.118403, -0.104832, -0.095644, -0.088012, -0.07034, -0.056886, -0.039836, -0.026446", \
            "-0.186965, -0.168308, -0.157713, -0.1435, -0.133923, -0.125987, -0.108074, -0.094589, -0.077368, -0.063913", \
            "-0.220709, -0.201398, -0.190271, -0.175434, -0.16546, -0.15738, -0.139238, -0.125704, -0.108448, -0.095071", \
            "-0.249856, -0.23011, -0.218469, -0.202976, -0.192692, -0.184325, -0.165744, -0.152118, -0.13487, -0.121508", \
            "-0.287991, -0.267704, -0.255474, -0.23924, -0.228404, -0.21975, -0.200575, -0.186586, -0.169083, -0.155656", \
            "-0.321536, -0.300891, -0.288245, -0.271471, -0.260232, -0.251254, -0.231501, -0.217173, -0.199356, -0.185927", \
            "-0.379922, -0.358845, -0.345573, -0.328032, -0.316258, -0.306846, -0.286323, -0.271535, -0.253305, -0.239588", \
            "-0.461505, -0.440193, -0.426478, -0.408358, -0.396212, -0.386387, -0.365269, -0.350059, -0.331385, -0.317394", \
            "-0.530796, -0.509591, -0.495814, -0.477629, -0.465467, -0.455628, -0.434265, -0.418985, -0.40019, -0.386207" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068837, 0.123806, 0.12768, 0.51636, 1.263, 2.5074");
          values ("0.083209, 0.087979, 0.094825, 0.113121, 0.114728, 0.206343, 0.2128, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068837, 0.123806, 0.12768, 0.51636, 1.263, 2.5074");
          values ("0.112695, 0.123232, 0.133879, 0.155507, 0.157493, 0.209159, 0.2128, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068837, 0.123806, 0.12768, 0.51636, 1.263, 2.5074");
          values ("0.112695, 0.123232, 0.133879, 0.155507, 0.157493, 0.209159, 0.2128, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.038031, 0.057463, 0.063217, 0.094577, 0.103743, 0.103761, 0.51636, 1.263, 2.5074");
          values ("0.097954, 0.097639, 0.103597, 0.105362, 0.157628, 0.172905, 0.172935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.085714, 0.085715, 0.08961, 0.092424, 0.51636, 1.263, 2.5074");
          values ("0.153536, 0.152483, 0.15246, 0.152973, 0.152974, 0.153592, 0.15404, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.063217, 0.094577, 0.103743, 0.103761, 0.51636, 1.263, 2.5074");
          values ("0.155428, 0.156896, 0.159972, 0.16158, 0.170344, 0.172905, 0.172935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.085714, 0.085715, 0.08961, 0.092424, 0.51636, 1.263, 2.5074");
          values ("0.134946, 0.134644, 0.142102, 0.142857, 0.142858, 0.14935, 0.15404, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!SCD&SCE";
        sdf_cond : "~SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.063217, 0.094577, 0.103743, 0.103761, 0.51636, 1.263, 2.5074");
          values ("0.097954, 0.097639, 0.103597, 0.105362, 0.157628, 0.172905, 0.172935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.085714, 0.085715, 0.08961, 0.092424, 0.51636, 1.263, 2.5074");
          values ("0.153536, 0.152483, 0.15246, 0.152973, 0.152974, 0.153592, 0.15404, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.063217, 0.094577, 0.103743, 0.103761, 0.51636, 1.263, 2.5074");
          values ("0.155434, 0.156901, 0.159996, 0.161604, 0.170368, 0.17293, 0.172935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.085714, 0.085715, 0.08961, 0.092424, 0.51636, 1.263, 2.5074");
          values ("0.134955, 0.134646, 0.142104, 0.142858, 0.142859, 0.14935, 0.15404, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.063217, 0.094577, 0.103743, 0.103761, 0.51636, 1.263, 2.5074");
          values ("0.155434, 0.156901, 0.159996, 0.161604, 0.170368, 0.17293, 0.172935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.085714, 0.085715, 0.08961, 0.092424, 0.51636, 1.263, 2.5074");
          values ("0.153536, 0.152483, 0.15246, 0.152973, 0.152974, 0.153592, 0.15404, 0.8606, 2.105, 4.179");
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
            "0.132367, 0.108926, 0.096559, 0.081696, 0.071587, 0.063372, 0.043758, 0.028935, 0.009939, -0.004741", \
            "0.176257, 0.15281, 0.140281, 0.125073, 0.114603, 0.106239, 0.086425, 0.07153, 0.052359, 0.037568", \
            "0.217031, 0.1935, 0.18042, 0.164313, 0.1533, 0.14452, 0.124273, 0.109146, 0.089838, 0.074943", \
            "0.252974, 0.229047, 0.21521, 0.198022, 0.186399, 0.177166, 0.156218, 0.140829, 0.121297, 0.106357", \
            "0.284481, 0.260158, 0.245659, 0.22746, 0.215221, 0.205567, 0.18382, 0.16803, 0.148225, 0.133278", \
            "0.326091, 0.301371, 0.286125, 0.266742, 0.253579, 0.243334, 0.220364, 0.203904, 0.183433, 0.168246", \
            "0.363152, 0.33818, 0.322279, 0.301832, 0.288006, 0.277166, 0.25311, 0.235953, 0.214735, 0.199243", \
            "0.428692, 0.403102, 0.3863, 0.364243, 0.349213, 0.33746, 0.311572, 0.293174, 0.270637, 0.254545", \
            "0.521995, 0.495719, 0.478042, 0.454125, 0.437614, 0.424625, 0.396326, 0.376338, 0.352038, 0.334802", \
            "0.603071, 0.576368, 0.558, 0.532856, 0.515269, 0.501384, 0.471153, 0.449988, 0.42437, 0.406162" \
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
            "0.132367, 0.108926, 0.096559, 0.081636, 0.071587, 0.063372, 0.043733, 0.028922, 0.009939, -0.004741", \
            "0.176257, 0.15281, 0.140281, 0.125042, 0.114603, 0.106239, 0.086399, 0.07153, 0.052359, 0.037568", \
            "0.217031, 0.1935, 0.18042, 0.164217, 0.1533, 0.14452, 0.124182, 0.109133, 0.089838, 0.074943", \
            "0.252974, 0.229047, 0.21521, 0.197924, 0.186399, 0.177166, 0.156125, 0.140817, 0.121297, 0.106357", \
            "0.284481, 0.260158, 0.245659, 0.227424, 0.215221, 0.205567, 0.183725, 0.168017, 0.148225, 0.133278", \
            "0.326091, 0.301371, 0.286125, 0.266641, 0.253579, 0.243334, 0.220329, 0.203892, 0.183433, 0.168246", \
            "0.363138, 0.33818, 0.322279, 0.301777, 0.288006, 0.277166, 0.253058, 0.235953, 0.214735, 0.199243", \
            "0.428692, 0.403102, 0.3863, 0.364196, 0.349213, 0.33746, 0.311525, 0.293156, 0.270637, 0.2545", \
            "0.521995, 0.495698, 0.478042, 0.454108, 0.437614, 0.424625, 0.396243, 0.376338, 0.352038, 0.334802", \
            "0.603071, 0.576368, 0.558, 0.532809, 0.515269, 0.501384, 0.471153, 0.449957, 0.42437, 0.406161" \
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
            "0.13235, 0.108914, 0.096441, 0.081696, 0.071498, 0.063291, 0.043758, 0.028935, 0.009887, -0.004768", \
            "0.17624, 0.152797, 0.140225, 0.125073, 0.114575, 0.106094, 0.086425, 0.071481, 0.052307, 0.03754", \
            "0.217014, 0.193485, 0.180362, 0.164313, 0.153208, 0.144436, 0.124273, 0.109146, 0.089724, 0.074916", \
            "0.252957, 0.228969, 0.215152, 0.198022, 0.186305, 0.177081, 0.156218, 0.140829, 0.121246, 0.10633", \
            "0.284464, 0.260142, 0.2456, 0.22746, 0.215127, 0.205481, 0.18382, 0.16803, 0.148175, 0.133251", \
            "0.326011, 0.301353, 0.286066, 0.266742, 0.253545, 0.243249, 0.220364, 0.203904, 0.183323, 0.168219", \
            "0.363152, 0.338097, 0.322236, 0.301832, 0.287862, 0.277036, 0.25311, 0.235918, 0.214642, 0.199233", \
            "0.428659, 0.403087, 0.386251, 0.364243, 0.349124, 0.337328, 0.311572, 0.293174, 0.270543, 0.254545", \
            "0.521944, 0.495719, 0.477976, 0.454125, 0.437506, 0.424552, 0.396326, 0.37633, 0.351936, 0.334761", \
            "0.603064, 0.576306, 0.557987, 0.532856, 0.515213, 0.501315, 0.471147, 0.449988, 0.424326, 0.406162" \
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
            "-0.107319, -0.08886, -0.078843, -0.066243, -0.057288, -0.050108, -0.032873, -0.019746, -0.002932, 0.01003", \
            "-0.15126, -0.132695, -0.122425, -0.109317, -0.100079, -0.092682, -0.075324, -0.062156, -0.045266, -0.032156", \
            "-0.191691, -0.172468, -0.161617, -0.147682, -0.138005, -0.130373, -0.112753, -0.099547, -0.082569, -0.069294", \
            "-0.225648, -0.205848, -0.194353, -0.179768, -0.169664, -0.161836, -0.143893, -0.130673, -0.113741, -0.100452", \
            "-0.25501, -0.234736, -0.22277, -0.207565, -0.197066, -0.188957, -0.170598, -0.157285, -0.140283, -0.127", \
            "-0.293616, -0.272764, -0.260216, -0.244224, -0.233172, -0.224686, -0.205639, -0.191929, -0.17475, -0.161434", \
            "-0.327594, -0.306431, -0.293364, -0.276814, -0.265306, -0.256485, -0.236872, -0.222821, -0.205338, -0.191897", \
            "-0.386828, -0.365371, -0.351698, -0.334231, -0.322135, -0.312852, -0.292306, -0.277705, -0.259733, -0.246005", \
            "-0.46991, -0.448399, -0.434222, -0.416001, -0.40335, -0.393512, -0.372131, -0.356994, -0.338464, -0.324448", \
            "-0.540888, -0.519536, -0.505317, -0.486716, -0.473805, -0.46379, -0.442096, -0.426732, -0.408093, -0.39387" \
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
            "-0.107319, -0.08886, -0.078843, -0.066243, -0.057288, -0.050108, -0.032873, -0.019746, -0.002932, 0.01003", \
            "-0.15126, -0.132695, -0.122425, -0.109317, -0.100079, -0.092682, -0.075324, -0.062156, -0.045266, -0.032156", \
            "-0.191691, -0.172468, -0.161617, -0.147682, -0.138005, -0.130373, -0.112753, -0.099547, -0.082569, -0.069294", \
            "-0.225648, -0.205848, -0.194353, -0.179768, -0.169664, -0.161836, -0.143893, -0.130673, -0.113741, -0.100452", \
            "-0.25501, -0.234736, -0.22277, -0.207565, -0.197066, -0.188957, -0.170598, -0.157285, -0.140283, -0.127", \
            "-0.293616, -0.272764, -0.260216, -0.244224, -0.233172, -0.224686, -0.205639, -0.191929, -0.17475, -0.161434", \
            "-0.327594, -0.306431, -0.293364, -0.276814, -0.265306, -0.256485, -0.236872, -0.222821, -0.205338, -0.191897", \
            "-0.386828, -0.365371, -0.351698, -0.334231, -0.322135, -0.312852, -0.292306, -0.277705, -0.259733, -0.246005", \
            "-0.46991, -0.448399, -0.434222, -0.416001, -0.40335, -0.393512, -0.372131, -0.356994, -0.338464, -0.324448", \
            "-0.540888, -0.519536, -0.505317, -0.486716, -0.473805, -0.46379, -0.442096, -0.426732, -0.408093, -0.39387" \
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
            "-0.107319, -0.08886, -0.078843, -0.066243, -0.057288, -0.050108, -0.032873, -0.019746, -0.002932, 0.01003", \
            "-0.15126, -0.132695, -0.122425, -0.109317, -0.100079, -0.092682, -0.075324, -0.062156, -0.045266, -0.032156", \
            "-0.191691, -0.172468, -0.161617, -0.147682, -0.138005, -0.130373, -0.112753, -0.099547, -0.082569, -0.069294", \
            "-0.225648, -0.205848, -0.194353, -0.179768, -0.169664, -0.161836, -0.143893, -0.130673, -0.113741, -0.100452", \
            "-0.25501, -0.234736, -0.22277, -0.207565, -0.197066, -0.188957, -0.170598, -0.157285, -0.140283, -0.127", \
            "-0.293616, -0.272764, -0.260216, -0.244224, -0.233172, -0.224686, -0.205639, -0.191929, -0.17475, -0.161434", \
            "-0.327594, -0.306431, -0.293364, -0.276814, -0.265306, -0.256485, -0.236872, -0.222821, -0.205338, -0.191897", \
            "-0.386828, -0.365371, -0.351698, -0.334231, -0.322135, -0.312852, -0.292306, -0.277705, -0.259733, -0.246005", \
            "-0.46991, -0.448399, -0.434222, -0.416001, -0.40335, -0.393512, -0.372131, -0.356994, -0.338464, -0.324448", \
            "-0.540888, -0.519536, -0.505317, -0.486716, -0.473805, -0.46379, -0.442096, -0.426732, -0.408093, -0.39387" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080741, 0.12702, 0.131042, 0.51636, 1.263, 2.5074");
          values ("0.109149, 0.117336, 0.133657, 0.134568, 0.2117, 0.218403, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080741, 0.12702, 0.131042, 0.51636, 1.263, 2.5074");
          values ("0.116663, 0.143043, 0.170115, 0.171682, 0.214668, 0.218404, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080741, 0.12702, 0.131042, 0.51636, 1.263, 2.5074");
          values ("0.116663, 0.143043, 0.170115, 0.171682, 0.214668, 0.218404, 0.8606, 2.105, 4.179");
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
