library (yagelib_tt_1p20V_25C_reset_idle_69mv) {
  comment : "Written by yagelib from its own ngspice runs, run 65ce32e-6a85642f, ageing condition reset_idle_69mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.051063, 0.073858, 0.07868, 0.51636, 1.263, 2.5074");
          values ("0.071914, 0.075252, 0.084049, 0.085105, 0.123097, 0.131133, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092144, 0.100837, 0.51636, 1.263, 2.5074");
          values ("0.163687, 0.163268, 0.164209, 0.16548, 0.16607, 0.168062, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051063, 0.073858, 0.07868, 0.51636, 1.263, 2.5074");
          values ("0.116389, 0.117352, 0.119781, 0.12049, 0.129275, 0.131134, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092144, 0.100837, 0.51636, 1.263, 2.5074");
          values ("0.145073, 0.144852, 0.151839, 0.153024, 0.153574, 0.168062, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051063, 0.073858, 0.07868, 0.51636, 1.263, 2.5074");
          values ("0.116389, 0.117352, 0.119781, 0.12049, 0.129275, 0.131134, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.092144, 0.100837, 0.51636, 1.263, 2.5074");
          values ("0.163687, 0.163268, 0.164209, 0.16548, 0.16607, 0.168062, 0.8606, 2.105, 4.179");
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
            "0.136001, 0.111635, 0.09896, 0.084883, 0.076549, 0.070566, 0.058751, 0.052067, 0.048377, 0.050272", \
            "0.180488, 0.15613, 0.143386, 0.128931, 0.120224, 0.114032, 0.102186, 0.095556, 0.091732, 0.093484", \
            "0.221404, 0.197046, 0.183735, 0.168359, 0.159076, 0.152603, 0.14019, 0.133505, 0.129463, 0.131126", \
            "0.257564, 0.232807, 0.218712, 0.202167, 0.19222, 0.185252, 0.172229, 0.165224, 0.161004, 0.162589", \
            "0.289193, 0.26403, 0.249337, 0.231752, 0.221124, 0.213647, 0.199739, 0.192409, 0.18801, 0.189541", \
            "0.330988, 0.305404, 0.289877, 0.271025, 0.259431, 0.251336, 0.236215, 0.228222, 0.223122, 0.224356", \
            "0.36828, 0.342348, 0.32618, 0.306195, 0.293767, 0.28504, 0.268738, 0.260126, 0.254314, 0.255228", \
            "0.43421, 0.407663, 0.390514, 0.368649, 0.354866, 0.345029, 0.326788, 0.316965, 0.309838, 0.310078", \
            "0.527715, 0.500428, 0.482196, 0.458378, 0.442939, 0.43173, 0.410843, 0.399522, 0.390668, 0.389539", \
            "0.608442, 0.580616, 0.561793, 0.536754, 0.520179, 0.508045, 0.485128, 0.472621, 0.462444, 0.460312" \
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
            "-0.104839, -0.087407, -0.078124, -0.066846, -0.059869, -0.054878, -0.045937, -0.041762, -0.040567, -0.043898", \
            "-0.149386, -0.131855, -0.122324, -0.110568, -0.103348, -0.098212, -0.089229, -0.085034, -0.083762, -0.087049", \
            "-0.189858, -0.171661, -0.161534, -0.149027, -0.141369, -0.136019, -0.126822, -0.122667, -0.121344, -0.124534", \
            "-0.223671, -0.204872, -0.194138, -0.180975, -0.17294, -0.167341, -0.157921, -0.153807, -0.152572, -0.155842", \
            "-0.252932, -0.233647, -0.222411, -0.208598, -0.200117, -0.194343, -0.184498, -0.180251, -0.179002, -0.182353", \
            "-0.291364, -0.271482, -0.259566, -0.244926, -0.235961, -0.229761, -0.219267, -0.214751, -0.21327, -0.216647", \
            "-0.325185, -0.304933, -0.292558, -0.277323, -0.267839, -0.261282, -0.250158, -0.245285, -0.243553, -0.246809", \
            "-0.384285, -0.363544, -0.35054, -0.334286, -0.324079, -0.316954, -0.304824, -0.299458, -0.297246, -0.300237", \
            "-0.467052, -0.446079, -0.43248, -0.415376, -0.404535, -0.396859, -0.383578, -0.377621, -0.374871, -0.377461", \
            "-0.537262, -0.516363, -0.502694, -0.485325, -0.474247, -0.466293, -0.452543, -0.446366, -0.443474, -0.445906" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075571, 0.126288, 0.131343, 0.51636, 1.263, 2.5074");
          values ("0.098506, 0.107593, 0.124682, 0.125952, 0.21048, 0.218905, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075571, 0.126288, 0.131343, 0.51636, 1.263, 2.5074");
          values ("0.116173, 0.140374, 0.165097, 0.166997, 0.2142, 0.218905, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075571, 0.126288, 0.131343, 0.51636, 1.263, 2.5074");
          values ("0.116173, 0.140374, 0.165097, 0.166997, 0.2142, 0.218905, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.047797, 0.060539, 0.063963, 0.51636, 1.263, 2.5074");
          values ("0.063319, 0.068893, 0.078616, 0.079662, 0.100898, 0.106605, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092755, 0.101152, 0.51636, 1.263, 2.5074");
          values ("0.16122, 0.160743, 0.161835, 0.16358, 0.165238, 0.168587, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047797, 0.060539, 0.063963, 0.51636, 1.263, 2.5074");
          values ("0.087907, 0.090694, 0.095498, 0.096434, 0.10445, 0.106605, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092755, 0.101152, 0.51636, 1.263, 2.5074");
          values ("0.148245, 0.147448, 0.153117, 0.153873, 0.154592, 0.168587, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047797, 0.060539, 0.063963, 0.51636, 1.263, 2.5074");
          values ("0.087907, 0.090694, 0.095498, 0.096434, 0.10445, 0.106605, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.092755, 0.101152, 0.51636, 1.263, 2.5074");
          values ("0.16122, 0.160743, 0.161835, 0.16358, 0.165238, 0.168587, 0.8606, 2.105, 4.179");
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
            "0.139389, 0.113842, 0.100482, 0.085878, 0.077233, 0.071215, 0.059558, 0.052912, 0.048988, 0.050712", \
            "0.183863, 0.158327, 0.144896, 0.12991, 0.120963, 0.114729, 0.102952, 0.096381, 0.0924, 0.093962", \
            "0.224715, 0.199336, 0.185357, 0.169402, 0.159904, 0.153329, 0.14102, 0.134415, 0.130288, 0.131695", \
            "0.260906, 0.235054, 0.220312, 0.203251, 0.19305, 0.186031, 0.17314, 0.166249, 0.162017, 0.163289", \
            "0.292263, 0.266166, 0.250843, 0.232798, 0.221945, 0.214468, 0.200735, 0.193593, 0.189157, 0.190346", \
            "0.333577, 0.307223, 0.291092, 0.271845, 0.260136, 0.252004, 0.237256, 0.229528, 0.224482, 0.22542", \
            "0.370458, 0.343765, 0.327016, 0.306766, 0.294255, 0.28555, 0.269743, 0.261567, 0.255985, 0.256589", \
            "0.435437, 0.408229, 0.390608, 0.368634, 0.354859, 0.345103, 0.327597, 0.318527, 0.312102, 0.312109", \
            "0.527185, 0.499416, 0.480834, 0.457113, 0.441733, 0.430801, 0.411138, 0.401107, 0.393676, 0.393005", \
            "0.606269, 0.578017, 0.558885, 0.534026, 0.517721, 0.506031, 0.484824, 0.473951, 0.466067, 0.465007" \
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
            "-0.102486, -0.085129, -0.075989, -0.064813, -0.05767, -0.052632, -0.043519, -0.039034, -0.037686, -0.041055", \
            "-0.147101, -0.129638, -0.120245, -0.108489, -0.101134, -0.095971, -0.086789, -0.082342, -0.080941, -0.08417", \
            "-0.187534, -0.1694, -0.159355, -0.146946, -0.139198, -0.133737, -0.124363, -0.119957, -0.118486, -0.121704", \
            "-0.22113, -0.202328, -0.19174, -0.17869, -0.170537, -0.164931, -0.155361, -0.150964, -0.149538, -0.15288", \
            "-0.250157, -0.230905, -0.219789, -0.206064, -0.197588, -0.191689, -0.181695, -0.17725, -0.175898, -0.17929", \
            "-0.288162, -0.268344, -0.256616, -0.242113, -0.233057, -0.226855, -0.216265, -0.211498, -0.209964, -0.213326", \
            "-0.321632, -0.301429, -0.28926, -0.274173, -0.264679, -0.258127, -0.246931, -0.241842, -0.24004, -0.243415", \
            "-0.379998, -0.359305, -0.346456, -0.330502, -0.32039, -0.313334, -0.301247, -0.29568, -0.293502, -0.296573", \
            "-0.461712, -0.440699, -0.427322, -0.410627, -0.399994, -0.392392, -0.379438, -0.373355, -0.370737, -0.373417", \
            "-0.53093, -0.509974, -0.496484, -0.479618, -0.468863, -0.461151, -0.447753, -0.441562, -0.438903, -0.441411" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069018, 0.123806, 0.128595, 0.51636, 1.263, 2.5074");
          values ("0.083362, 0.088137, 0.094989, 0.113285, 0.11503, 0.206343, 0.214325, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069018, 0.123806, 0.128595, 0.51636, 1.263, 2.5074");
          values ("0.113287, 0.123845, 0.134511, 0.156171, 0.158328, 0.209824, 0.214325, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.069018, 0.123806, 0.128595, 0.51636, 1.263, 2.5074");
          values ("0.113287, 0.123845, 0.134511, 0.156171, 0.158328, 0.209824, 0.214325, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.038031, 0.057463, 0.060216, 0.094577, 0.100983, 0.51636, 1.263, 2.5074");
          values ("0.093858, 0.093558, 0.099516, 0.10036, 0.157628, 0.168305, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.090341, 0.090345, 0.100344, 0.51636, 1.263, 2.5074");
          values ("0.163853, 0.16356, 0.164402, 0.165534, 0.16565, 0.165651, 0.16724, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.060216, 0.094577, 0.100983, 0.51636, 1.263, 2.5074");
          values ("0.153351, 0.154022, 0.156142, 0.156912, 0.166515, 0.168305, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.090341, 0.090345, 0.100344, 0.51636, 1.263, 2.5074");
          values ("0.140888, 0.141281, 0.148739, 0.150403, 0.150574, 0.150575, 0.16724, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!SCD&SCE";
        sdf_cond : "~SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.060216, 0.094577, 0.100983, 0.51636, 1.263, 2.5074");
          values ("0.093858, 0.093558, 0.099516, 0.10036, 0.157628, 0.168305, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.090341, 0.090345, 0.100344, 0.51636, 1.263, 2.5074");
          values ("0.163853, 0.16356, 0.164403, 0.165535, 0.165651, 0.165651, 0.16724, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.060216, 0.094577, 0.100983, 0.51636, 1.263, 2.5074");
          values ("0.153376, 0.154027, 0.156142, 0.156911, 0.166514, 0.168305, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.090341, 0.090345, 0.100344, 0.51636, 1.263, 2.5074");
          values ("0.140877, 0.141276, 0.148734, 0.150398, 0.150569, 0.150575, 0.16724, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.060216, 0.094577, 0.100983, 0.51636, 1.263, 2.5074");
          values ("0.153376, 0.154027, 0.156142, 0.156912, 0.166515, 0.168305, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.08961, 0.090341, 0.090345, 0.100344, 0.51636, 1.263, 2.5074");
          values ("0.163853, 0.16356, 0.164403, 0.165535, 0.165651, 0.165651, 0.16724, 0.8606, 2.105, 4.179");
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
            "0.133624, 0.110355, 0.098403, 0.084916, 0.076925, 0.071423, 0.06027, 0.054152, 0.050789, 0.052906", \
            "0.177439, 0.154142, 0.142012, 0.128174, 0.11985, 0.114076, 0.102823, 0.096718, 0.093244, 0.095225", \
            "0.218155, 0.194753, 0.182052, 0.167263, 0.158342, 0.152273, 0.1405, 0.134254, 0.130659, 0.132574", \
            "0.254055, 0.230236, 0.216759, 0.200856, 0.191307, 0.184777, 0.17231, 0.165849, 0.162147, 0.16393", \
            "0.285533, 0.261297, 0.247139, 0.230215, 0.220004, 0.213039, 0.199768, 0.19294, 0.18901, 0.190763", \
            "0.327105, 0.302456, 0.287522, 0.269336, 0.25825, 0.250606, 0.236125, 0.228616, 0.224011, 0.225554", \
            "0.364189, 0.339228, 0.323618, 0.304318, 0.292456, 0.2842, 0.268613, 0.260447, 0.255136, 0.256331", \
            "0.429704, 0.404104, 0.387534, 0.366542, 0.353388, 0.344121, 0.326577, 0.317124, 0.31055, 0.311106", \
            "0.522909, 0.496556, 0.479082, 0.456144, 0.441348, 0.430751, 0.410479, 0.399383, 0.39107, 0.390502", \
            "0.603552, 0.576811, 0.558653, 0.534424, 0.51856, 0.506931, 0.484672, 0.47228, 0.462814, 0.461237" \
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
            "0.133607, 0.110355, 0.098403, 0.084908, 0.076925, 0.071227, 0.06027, 0.054152, 0.050726, 0.052906", \
            "0.177423, 0.154142, 0.142012, 0.128174, 0.119789, 0.113938, 0.102823, 0.096718, 0.093177, 0.095225", \
            "0.218139, 0.194753, 0.182052, 0.167223, 0.158342, 0.15207, 0.140482, 0.134254, 0.130651, 0.132574", \
            "0.25404, 0.230236, 0.216759, 0.200817, 0.191307, 0.184571, 0.172291, 0.165849, 0.162073, 0.16393", \
            "0.285518, 0.261297, 0.247139, 0.230215, 0.220004, 0.212831, 0.199748, 0.19294, 0.188932, 0.190763", \
            "0.327105, 0.302456, 0.287522, 0.269298, 0.258188, 0.250396, 0.236125, 0.228616, 0.223991, 0.225554", \
            "0.364146, 0.339228, 0.323612, 0.304318, 0.292456, 0.284037, 0.268613, 0.260447, 0.255095, 0.256331", \
            "0.429704, 0.404104, 0.387534, 0.366542, 0.35338, 0.34397, 0.326577, 0.317122, 0.310509, 0.311071", \
            "0.522909, 0.496556, 0.479082, 0.456144, 0.441348, 0.430582, 0.410466, 0.399383, 0.391044, 0.390502", \
            "0.603549, 0.576811, 0.558633, 0.534424, 0.518538, 0.506813, 0.484672, 0.472258, 0.462747, 0.461237" \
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
            "0.133624, 0.110149, 0.09833, 0.084916, 0.076924, 0.071423, 0.060226, 0.054145, 0.050789, 0.052872", \
            "0.177439, 0.153936, 0.142001, 0.128151, 0.11985, 0.114076, 0.102778, 0.096649, 0.093244, 0.095192", \
            "0.218155, 0.194547, 0.182042, 0.167263, 0.158341, 0.152273, 0.1405, 0.134248, 0.130659, 0.132541", \
            "0.254055, 0.229969, 0.216749, 0.200856, 0.191306, 0.184777, 0.17231, 0.165843, 0.162147, 0.163896", \
            "0.285533, 0.261095, 0.247129, 0.230191, 0.220004, 0.213039, 0.199768, 0.192934, 0.18901, 0.190729", \
            "0.327056, 0.302258, 0.287512, 0.269336, 0.25825, 0.250606, 0.236083, 0.228611, 0.224011, 0.22552", \
            "0.364189, 0.338974, 0.323618, 0.304309, 0.29241, 0.2842, 0.268588, 0.260395, 0.255136, 0.256312", \
            "0.429696, 0.403936, 0.387533, 0.366524, 0.353388, 0.344121, 0.326547, 0.317124, 0.31055, 0.311106", \
            "0.522875, 0.496464, 0.479058, 0.456099, 0.44133, 0.430751, 0.410479, 0.399362, 0.39107, 0.39045", \
            "0.603552, 0.576676, 0.558653, 0.53442, 0.51856, 0.506931, 0.484608, 0.47228, 0.462814, 0.461228" \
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
            "-0.108085, -0.089885, -0.080368, -0.069468, -0.062738, -0.057977, -0.049068, -0.044941, -0.04383, -0.047419", \
            "-0.15195, -0.133628, -0.123849, -0.112435, -0.105433, -0.100473, -0.091491, -0.087356, -0.086199, -0.089661", \
            "-0.192313, -0.173316, -0.162944, -0.150692, -0.143257, -0.138076, -0.128872, -0.124722, -0.123497, -0.126812", \
            "-0.226208, -0.206618, -0.195589, -0.182672, -0.17481, -0.169441, -0.159946, -0.155796, -0.154631, -0.157946", \
            "-0.255515, -0.235434, -0.223921, -0.210364, -0.202102, -0.196457, -0.186568, -0.18233, -0.181103, -0.184435", \
            "-0.29405, -0.273366, -0.26125, -0.246866, -0.238033, -0.232012, -0.221452, -0.216815, -0.215415, -0.218727", \
            "-0.327968, -0.30695, -0.294293, -0.279304, -0.269984, -0.263622, -0.252495, -0.247505, -0.245798, -0.248996", \
            "-0.387113, -0.365759, -0.352448, -0.336428, -0.326431, -0.319571, -0.30747, -0.301888, -0.299684, -0.302617", \
            "-0.470085, -0.448624, -0.434737, -0.417755, -0.407005, -0.399485, -0.386402, -0.380228, -0.377493, -0.380181", \
            "-0.540928, -0.5196, -0.505622, -0.48809, -0.47689, -0.469069, -0.455495, -0.449105, -0.446381, -0.448885" \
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
            "-0.108085, -0.089885, -0.080368, -0.069468, -0.062738, -0.057977, -0.049068, -0.044941, -0.04383, -0.047419", \
            "-0.15195, -0.133628, -0.123849, -0.112435, -0.105433, -0.100473, -0.091491, -0.087356, -0.086199, -0.089661", \
            "-0.192313, -0.173316, -0.162944, -0.150692, -0.143257, -0.138076, -0.128872, -0.124722, -0.123497, -0.126812", \
            "-0.226208, -0.206618, -0.195589, -0.182672, -0.17481, -0.169441, -0.159946, -0.155796, -0.154631, -0.157946", \
            "-0.255515, -0.235434, -0.223921, -0.210364, -0.202102, -0.196457, -0.186568, -0.18233, -0.181103, -0.184435", \
            "-0.29405, -0.273366, -0.26125, -0.246866, -0.238033, -0.232012, -0.221452, -0.216815, -0.215415, -0.218727", \
            "-0.327968, -0.30695, -0.294293, -0.279304, -0.269984, -0.263622, -0.252495, -0.247505, -0.245798, -0.248996", \
            "-0.387113, -0.365759, -0.352448, -0.336428, -0.326431, -0.319571, -0.30747, -0.301888, -0.299684, -0.302617", \
            "-0.470085, -0.448624, -0.434737, -0.417755, -0.407005, -0.399485, -0.386402, -0.380228, -0.377493, -0.380181", \
            "-0.540928, -0.5196, -0.505622, -0.48809, -0.47689, -0.469069, -0.455495, -0.449105, -0.446381, -0.448885" \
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
            "-0.108085, -0.089885, -0.080368, -0.069468, -0.062738, -0.057977, -0.049068, -0.044941, -0.04383, -0.047419", \
            "-0.15195, -0.133628, -0.123849, -0.112435, -0.105433, -0.100473, -0.091491, -0.087356, -0.086199, -0.089661", \
            "-0.192313, -0.173316, -0.162944, -0.150692, -0.143257, -0.138076, -0.128872, -0.124722, -0.123497, -0.126812", \
            "-0.226208, -0.206618, -0.195589, -0.182672, -0.17481, -0.169441, -0.159946, -0.155796, -0.154631, -0.157946", \
            "-0.255515, -0.235434, -0.223921, -0.210364, -0.202102, -0.196457, -0.186568, -0.18233, -0.181103, -0.184435", \
            "-0.29405, -0.273366, -0.26125, -0.246866, -0.238033, -0.232012, -0.221452, -0.216815, -0.215415, -0.218727", \
            "-0.327968, -0.30695, -0.294293, -0.279304, -0.269984, -0.263622, -0.252495, -0.247505, -0.245798, -0.248996", \
            "-0.387113, -0.365759, -0.352448, -0.336428, -0.326431, -0.319571, -0.30747, -0.301888, -0.299684, -0.302617", \
            "-0.470085, -0.448624, -0.434737, -0.417755, -0.407005, -0.399485, -0.386402, -0.380228, -0.377493, -0.380181", \
            "-0.540928, -0.5196, -0.505622, -0.48809, -0.47689, -0.469069, -0.455495, -0.449105, -0.446381, -0.448885" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080896, 0.12702, 0.13191, 0.51636, 1.263, 2.5074");
          values ("0.109252, 0.117511, 0.133832, 0.134827, 0.2117, 0.21985, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080896, 0.12702, 0.13191, 0.51636, 1.263, 2.5074");
          values ("0.117245, 0.143672, 0.170755, 0.172466, 0.215308, 0.21985, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080896, 0.12702, 0.13191, 0.51636, 1.263, 2.5074");
          values ("0.117245, 0.143672, 0.170755, 0.172466, 0.215308, 0.21985, 0.8606, 2.105, 4.179");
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
