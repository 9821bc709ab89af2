library (yagelib_tt_1p20V_25C_clock_parked_high) {
  comment : "Written by yagelib from its own ngspice runs, run 187f356-08dac12e, ageing condition clock_parked_high";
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
            "0.134539, 0.109899, 0.096764, 0.081262, 0.070946, 0.062566, 0.042342, 0.026907, 0.007384, -0.007346", \
            "0.179213, 0.154593, 0.141394, 0.125522, 0.114829, 0.106227, 0.085904, 0.07045, 0.050716, 0.035784", \
            "0.220284, 0.195676, 0.181922, 0.165138, 0.153872, 0.144983, 0.124041, 0.108471, 0.088458, 0.073386", \
            "0.256571, 0.231577, 0.217049, 0.199113, 0.187188, 0.177802, 0.156217, 0.140279, 0.120039, 0.104846", \
            "0.288297, 0.262913, 0.2478, 0.228843, 0.216248, 0.206357, 0.183865, 0.167567, 0.147111, 0.131828", \
            "0.330192, 0.304411, 0.288486, 0.268296, 0.254758, 0.244261, 0.220551, 0.203556, 0.182364, 0.166742", \
            "0.367534, 0.341432, 0.32489, 0.303607, 0.289264, 0.278155, 0.253281, 0.235655, 0.213734, 0.197768", \
            "0.433462, 0.406798, 0.389325, 0.366249, 0.350622, 0.338459, 0.311735, 0.292916, 0.269684, 0.253041", \
            "0.526888, 0.499557, 0.481072, 0.456176, 0.439013, 0.425583, 0.396428, 0.376194, 0.35127, 0.333373", \
            "0.607832, 0.579994, 0.56095, 0.534905, 0.51668, 0.502397, 0.471375, 0.450001, 0.423721, 0.405067" \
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
            "-0.104092, -0.085944, -0.075988, -0.063174, -0.054057, -0.046695, -0.029509, -0.016095, 0.00049, 0.013684", \
            "-0.148863, -0.130627, -0.120431, -0.107145, -0.097783, -0.090264, -0.072967, -0.059443, -0.042664, -0.029368", \
            "-0.189525, -0.170636, -0.159853, -0.145829, -0.136031, -0.128292, -0.110728, -0.097171, -0.080244, -0.066804", \
            "-0.223496, -0.204019, -0.192642, -0.177978, -0.16781, -0.159821, -0.141998, -0.128423, -0.111506, -0.098108", \
            "-0.252884, -0.232936, -0.221071, -0.205777, -0.195175, -0.187016, -0.168747, -0.154995, -0.138002, -0.124656", \
            "-0.291447, -0.270931, -0.258408, -0.242326, -0.231266, -0.222695, -0.203773, -0.18971, -0.172418, -0.159068", \
            "-0.325338, -0.304481, -0.291527, -0.274895, -0.263349, -0.254446, -0.234919, -0.220481, -0.202897, -0.189408", \
            "-0.384427, -0.363147, -0.349625, -0.33208, -0.319898, -0.310496, -0.290076, -0.275164, -0.257069, -0.243313", \
            "-0.466955, -0.445555, -0.431543, -0.413339, -0.400691, -0.390876, -0.36958, -0.35418, -0.335544, -0.321457", \
            "-0.537093, -0.515853, -0.501853, -0.483536, -0.470783, -0.460804, -0.439257, -0.423689, -0.40487, -0.390845" \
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
            "-0.101609, -0.083807, -0.074032, -0.061198, -0.051912, -0.044425, -0.02696, -0.013506, 0.003374, 0.01644", \
            "-0.146382, -0.128468, -0.11844, -0.105057, -0.095597, -0.08799, -0.070351, -0.056879, -0.039841, -0.026564", \
            "-0.186969, -0.168375, -0.157691, -0.14368, -0.133875, -0.12599, -0.108055, -0.094556, -0.077388, -0.063976", \
            "-0.220752, -0.201493, -0.190267, -0.175627, -0.165439, -0.157417, -0.139214, -0.125659, -0.108477, -0.095049", \
            "-0.24994, -0.230248, -0.218507, -0.203207, -0.192703, -0.184388, -0.165733, -0.152086, -0.134907, -0.121451", \
            "-0.288035, -0.267811, -0.255492, -0.239466, -0.228406, -0.219803, -0.200582, -0.186578, -0.169137, -0.155645", \
            "-0.321528, -0.300945, -0.288211, -0.271643, -0.260179, -0.251262, -0.231511, -0.217165, -0.199399, -0.185948", \
            "-0.379939, -0.358886, -0.345491, -0.328121, -0.316137, -0.306812, -0.286259, -0.271449, -0.253265, -0.239631", \
            "-0.461426, -0.440198, -0.426428, -0.408535, -0.396092, -0.386275, -0.365289, -0.349972, -0.33133, -0.317394", \
            "-0.530727, -0.509495, -0.495529, -0.47743, -0.465136, -0.455528, -0.434188, -0.418903, -0.400228, -0.386241" \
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
}
