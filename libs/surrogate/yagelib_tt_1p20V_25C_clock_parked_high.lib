library (yagelib_tt_1p20V_25C_clock_parked_high) {
  comment : "Written by yagelib from its own ngspice runs, run 34f5e70-08dac12e, ageing condition clock_parked_high";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.053556, 0.073858, 0.081076, 0.51636, 1.263, 2.5074");
          values ("0.07535, 0.077975, 0.086771, 0.08926, 0.123097, 0.135127, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087566, 0.089569, 0.092519, 0.51636, 1.263, 2.5074");
          values ("0.153428, 0.152179, 0.152252, 0.153063, 0.153522, 0.154198, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053556, 0.073858, 0.081076, 0.51636, 1.263, 2.5074");
          values ("0.11858, 0.119988, 0.12285, 0.12452, 0.132344, 0.135127, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087566, 0.089569, 0.092519, 0.51636, 1.263, 2.5074");
          values ("0.139136, 0.1382, 0.145187, 0.145944, 0.149282, 0.154198, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.053556, 0.073858, 0.081076, 0.51636, 1.263, 2.5074");
          values ("0.11858, 0.119988, 0.12285, 0.12452, 0.132344, 0.135127, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.087566, 0.089569, 0.092519, 0.51636, 1.263, 2.5074");
          values ("0.153428, 0.152179, 0.152252, 0.153063, 0.153522, 0.154198, 0.8606, 2.105, 4.179");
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
            "0.134564, 0.109907, 0.096763, 0.081258, 0.070948, 0.06257, 0.042321, 0.026888, 0.007389, -0.007317", \
            "0.179224, 0.15459, 0.141386, 0.125514, 0.114828, 0.10623, 0.08588, 0.070431, 0.05073, 0.035819", \
            "0.220288, 0.195669, 0.18191, 0.165131, 0.153872, 0.144985, 0.124016, 0.108452, 0.088477, 0.073421", \
            "0.256571, 0.231568, 0.217038, 0.199107, 0.187189, 0.177806, 0.156189, 0.140259, 0.120061, 0.104875", \
            "0.288296, 0.262904, 0.24779, 0.228839, 0.216252, 0.206362, 0.183836, 0.167546, 0.147132, 0.131849", \
            "0.33019, 0.304404, 0.288478, 0.268295, 0.254763, 0.244267, 0.220519, 0.203531, 0.182382, 0.166747", \
            "0.367533, 0.341425, 0.324883, 0.303607, 0.289269, 0.278159, 0.253246, 0.235625, 0.213746, 0.197755", \
            "0.433453, 0.406784, 0.38931, 0.366239, 0.350618, 0.338454, 0.311695, 0.292881, 0.269688, 0.253002", \
            "0.52686, 0.499522, 0.481035, 0.456145, 0.438994, 0.425572, 0.396408, 0.376175, 0.351285, 0.333346", \
            "0.607857, 0.580006, 0.560956, 0.534917, 0.516709, 0.502444, 0.471427, 0.450015, 0.423738, 0.405055" \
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
            "-0.104027, -0.085856, -0.075899, -0.063137, -0.054084, -0.046766, -0.029569, -0.016239, 0.000467, 0.013527", \
            "-0.148828, -0.130563, -0.120361, -0.107121, -0.097819, -0.090343, -0.073037, -0.059602, -0.042709, -0.029504", \
            "-0.189514, -0.17059, -0.159797, -0.145811, -0.136068, -0.12837, -0.110798, -0.097333, -0.080304, -0.066925", \
            "-0.223503, -0.203985, -0.192592, -0.177957, -0.16784, -0.159889, -0.142058, -0.12858, -0.111576, -0.098218", \
            "-0.252902, -0.232906, -0.221019, -0.205747, -0.195191, -0.187067, -0.16879, -0.15514, -0.138078, -0.124758", \
            "-0.291468, -0.270894, -0.258341, -0.242269, -0.231247, -0.222709, -0.203783, -0.18983, -0.172498, -0.159161", \
            "-0.325345, -0.304422, -0.291431, -0.274798, -0.263286, -0.254416, -0.234893, -0.220576, -0.202979, -0.189493", \
            "-0.384369, -0.36301, -0.349441, -0.331884, -0.319736, -0.310372, -0.289995, -0.275229, -0.257162, -0.243372", \
            "-0.466783, -0.445292, -0.431227, -0.413012, -0.400412, -0.390663, -0.369502, -0.354283, -0.335688, -0.32146", \
            "-0.536998, -0.515647, -0.501577, -0.483225, -0.470508, -0.46059, -0.439175, -0.42375, -0.404981, -0.390828" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075411, 0.126288, 0.130419, 0.51636, 1.263, 2.5074");
          values ("0.098393, 0.107425, 0.124514, 0.125685, 0.21048, 0.217365, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075411, 0.126288, 0.130419, 0.51636, 1.263, 2.5074");
          values ("0.115596, 0.139745, 0.164417, 0.166169, 0.213521, 0.217365, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075411, 0.126288, 0.130419, 0.51636, 1.263, 2.5074");
          values ("0.115596, 0.139745, 0.164417, 0.166169, 0.213521, 0.217365, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.049779, 0.060539, 0.06587, 0.51636, 1.263, 2.5074");
          values ("0.066094, 0.070806, 0.080529, 0.082965, 0.100898, 0.109783, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088326, 0.088597, 0.09181, 0.51636, 1.263, 2.5074");
          values ("0.15106, 0.149724, 0.14999, 0.151627, 0.151735, 0.153017, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.049779, 0.060539, 0.06587, 0.51636, 1.263, 2.5074");
          values ("0.089855, 0.092681, 0.097477, 0.099661, 0.10643, 0.109783, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088326, 0.088597, 0.09181, 0.51636, 1.263, 2.5074");
          values ("0.142291, 0.140833, 0.146502, 0.147211, 0.147662, 0.153017, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.049779, 0.060539, 0.06587, 0.51636, 1.263, 2.5074");
          values ("0.089855, 0.092681, 0.097477, 0.099661, 0.10643, 0.109783, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088326, 0.088597, 0.09181, 0.51636, 1.263, 2.5074");
          values ("0.15106, 0.149724, 0.14999, 0.151627, 0.151735, 0.153017, 0.8606, 2.105, 4.179");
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
            "0.137827, 0.112037, 0.098246, 0.082262, 0.071657, 0.063237, 0.043051, 0.027573, 0.007624, -0.007541", \
            "0.182493, 0.156721, 0.142864, 0.1265, 0.115584, 0.106932, 0.086552, 0.07106, 0.050964, 0.0356", \
            "0.223503, 0.197899, 0.183499, 0.166173, 0.154705, 0.145702, 0.124733, 0.109136, 0.088818, 0.073263", \
            "0.259823, 0.233756, 0.218603, 0.200182, 0.188012, 0.178562, 0.156972, 0.141031, 0.120548, 0.104823", \
            "0.291279, 0.26498, 0.249257, 0.229865, 0.217051, 0.207144, 0.18469, 0.168456, 0.147719, 0.131878", \
            "0.332695, 0.30616, 0.289645, 0.26908, 0.255428, 0.244877, 0.221403, 0.204541, 0.183141, 0.167", \
            "0.36963, 0.342777, 0.325664, 0.304127, 0.289701, 0.278596, 0.254089, 0.236761, 0.214789, 0.198267", \
            "0.434614, 0.40729, 0.389348, 0.366166, 0.350543, 0.338448, 0.312353, 0.294142, 0.271288, 0.254074", \
            "0.526308, 0.498489, 0.479651, 0.454854, 0.437754, 0.424604, 0.396612, 0.377489, 0.353542, 0.3355", \
            "0.605657, 0.577388, 0.558039, 0.532192, 0.514264, 0.500447, 0.471083, 0.451045, 0.426376, 0.40783" \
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
            "-0.101552, -0.083721, -0.073939, -0.061145, -0.051929, -0.044483, -0.026941, -0.013549, 0.003334, 0.016396", \
            "-0.146314, -0.128394, -0.118372, -0.10502, -0.0956, -0.088029, -0.07036, -0.05691, -0.039848, -0.026554", \
            "-0.186905, -0.168329, -0.157668, -0.143681, -0.133879, -0.12601, -0.108105, -0.094618, -0.077387, -0.064014", \
            "-0.220653, -0.201424, -0.190232, -0.175623, -0.165426, -0.157415, -0.139283, -0.125743, -0.108485, -0.095187", \
            "-0.249816, -0.23015, -0.218442, -0.203176, -0.192669, -0.184371, -0.165799, -0.152164, -0.134931, -0.121649", \
            "-0.287979, -0.267764, -0.255461, -0.239446, -0.228382, -0.219795, -0.200628, -0.18663, -0.169175, -0.155832", \
            "-0.32154, -0.300956, -0.288229, -0.271662, -0.260187, -0.251273, -0.23153, -0.217197, -0.199462, -0.186117", \
            "-0.379907, -0.358868, -0.345496, -0.328136, -0.316114, -0.306764, -0.286268, -0.271492, -0.253388, -0.23971", \
            "-0.46145, -0.440148, -0.426311, -0.408348, -0.395954, -0.386206, -0.365186, -0.349998, -0.331402, -0.317278", \
            "-0.530749, -0.509528, -0.495608, -0.477552, -0.46513, -0.455368, -0.43412, -0.418834, -0.400179, -0.386261" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.06885, 0.123806, 0.127703, 0.51636, 1.263, 2.5074");
          values ("0.083203, 0.087976, 0.094837, 0.113133, 0.11475, 0.206343, 0.212838, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.06885, 0.123806, 0.127703, 0.51636, 1.263, 2.5074");
          values ("0.112682, 0.123227, 0.133882, 0.155523, 0.157522, 0.209176, 0.212838, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.06885, 0.123806, 0.127703, 0.51636, 1.263, 2.5074");
          values ("0.112682, 0.123227, 0.133882, 0.155523, 0.157522, 0.209176, 0.212838, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
