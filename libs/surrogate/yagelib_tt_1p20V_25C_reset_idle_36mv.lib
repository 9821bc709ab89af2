library (yagelib_tt_1p20V_25C_reset_idle_36mv) {
  comment : "Written by yagelib from its own ngspice runs, run 65ce32e-6a85642f, ageing condition reset_idle_36mv";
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
            "0.132982, 0.108585, 0.095739, 0.080937, 0.071455, 0.064005, 0.046856, 0.034712, 0.021774, 0.013949", \
            "0.177514, 0.153132, 0.14022, 0.125047, 0.11519, 0.107525, 0.090307, 0.078171, 0.065048, 0.057057", \
            "0.218479, 0.194104, 0.180633, 0.164545, 0.154116, 0.146167, 0.128356, 0.116131, 0.102749, 0.094649", \
            "0.254694, 0.229928, 0.215679, 0.198433, 0.187344, 0.178902, 0.160469, 0.147899, 0.134308, 0.126114", \
            "0.286382, 0.26122, 0.24638, 0.228108, 0.216348, 0.207401, 0.18808, 0.175171, 0.161376, 0.153115", \
            "0.328281, 0.302711, 0.287051, 0.267535, 0.254826, 0.245275, 0.224757, 0.211177, 0.196661, 0.188088", \
            "0.365697, 0.339794, 0.323508, 0.302884, 0.289365, 0.2792, 0.257535, 0.243343, 0.228107, 0.219206", \
            "0.431947, 0.405459, 0.388222, 0.365776, 0.350957, 0.339733, 0.316238, 0.300881, 0.284337, 0.274764", \
            "0.526264, 0.499074, 0.480795, 0.456487, 0.440107, 0.427606, 0.401692, 0.384936, 0.366684, 0.355806", \
            "0.608202, 0.580485, 0.561631, 0.536153, 0.518702, 0.505345, 0.477564, 0.459658, 0.440033, 0.428305" \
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
            "-0.103287, -0.085509, -0.075685, -0.063641, -0.055425, -0.048896, -0.034978, -0.025355, -0.015113, -0.008627", \
            "-0.147886, -0.130021, -0.119959, -0.107451, -0.098999, -0.092324, -0.07833, -0.068632, -0.058239, -0.051682", \
            "-0.188412, -0.169896, -0.15925, -0.14601, -0.137131, -0.130246, -0.116019, -0.106316, -0.09581, -0.089136", \
            "-0.222285, -0.203183, -0.191945, -0.17807, -0.16883, -0.161704, -0.147246, -0.13755, -0.127082, -0.120475", \
            "-0.251611, -0.23204, -0.220315, -0.205818, -0.196151, -0.188862, -0.173985, -0.164132, -0.15361, -0.147074", \
            "-0.290151, -0.270013, -0.257634, -0.242355, -0.232238, -0.224549, -0.20905, -0.198909, -0.188113, -0.181598", \
            "-0.324096, -0.303619, -0.29081, -0.274987, -0.264392, -0.256379, -0.240297, -0.229798, -0.218727, -0.212096", \
            "-0.383506, -0.362605, -0.34923, -0.332499, -0.321277, -0.312773, -0.295825, -0.284867, -0.273305, -0.266441", \
            "-0.467035, -0.446006, -0.432134, -0.414738, -0.403046, -0.394131, -0.376312, -0.364867, -0.352779, -0.3456", \
            "-0.538414, -0.517531, -0.503661, -0.486133, -0.474325, -0.465238, -0.447157, -0.435546, -0.423264, -0.416022" \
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
            "0.36729, 0.340701, 0.323896, 0.303105, 0.289572, 0.27948, 0.258382, 0.244583, 0.229251, 0.219866", \
            "0.432511, 0.405439, 0.387798, 0.365355, 0.350628, 0.339552, 0.316904, 0.302276, 0.286086, 0.27603", \
            "0.524982, 0.497387, 0.478828, 0.454738, 0.438517, 0.426379, 0.401867, 0.386428, 0.369231, 0.358366", \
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
            "-0.100836, -0.08324, -0.073712, -0.061613, -0.053329, -0.046777, -0.032568, -0.022804, -0.012391, -0.005954", \
            "-0.145475, -0.127785, -0.118015, -0.105352, -0.096864, -0.09019, -0.075887, -0.066112, -0.055576, -0.048973", \
            "-0.185944, -0.167598, -0.157187, -0.14389, -0.135022, -0.128055, -0.113549, -0.103779, -0.093111, -0.086478", \
            "-0.219588, -0.200589, -0.189648, -0.175732, -0.166476, -0.159375, -0.144673, -0.134883, -0.124211, -0.117686", \
            "-0.248674, -0.229242, -0.217789, -0.203223, -0.193663, -0.186282, -0.171169, -0.161312, -0.150674, -0.144188", \
            "-0.286792, -0.266819, -0.254779, -0.239479, -0.229374, -0.221716, -0.206041, -0.195851, -0.184985, -0.17846", \
            "-0.320401, -0.300072, -0.287617, -0.27178, -0.261277, -0.253302, -0.237073, -0.226564, -0.215402, -0.208892", \
            "-0.379131, -0.358369, -0.34529, -0.328688, -0.317656, -0.309254, -0.292277, -0.28133, -0.269771, -0.26298", \
            "-0.461715, -0.44072, -0.427196, -0.410014, -0.398608, -0.38979, -0.372217, -0.360858, -0.348866, -0.341769", \
            "-0.53215, -0.511263, -0.49768, -0.480431, -0.469003, -0.460164, -0.442336, -0.430923, -0.418857, -0.411718" \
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
          index_1 ("0.0186, 0.038031, 0.057463, 0.058838, 0.094577, 0.097721, 0.097731, 0.51636, 1.263, 2.5074");
          values ("0.091527, 0.091683, 0.097642, 0.098063, 0.157628, 0.162868, 0.162885, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.086433, 0.08961, 0.094952, 0.51636, 1.263, 2.5074");
          values ("0.156569, 0.155815, 0.156273, 0.1569, 0.157405, 0.158253, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D&!SCE";
        sdf_cond : "D&&~SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.058838, 0.094577, 0.097721, 0.097731, 0.51636, 1.263, 2.5074");
          values ("0.147938, 0.149017, 0.151631, 0.152015, 0.162003, 0.162882, 0.162885, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.086433, 0.08961, 0.094952, 0.51636, 1.263, 2.5074");
          values ("0.135612, 0.135676, 0.143134, 0.144056, 0.14935, 0.158253, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "!SCD&SCE";
        sdf_cond : "~SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.058838, 0.094577, 0.097721, 0.097731, 0.51636, 1.263, 2.5074");
          values ("0.091531, 0.091683, 0.097642, 0.098063, 0.157628, 0.162868, 0.162885, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.086433, 0.08961, 0.094952, 0.51636, 1.263, 2.5074");
          values ("0.156569, 0.155815, 0.156273, 0.1569, 0.157405, 0.158254, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "SCD&SCE";
        sdf_cond : "SCD&&SCE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.058838, 0.094577, 0.097721, 0.097731, 0.51636, 1.263, 2.5074");
          values ("0.147942, 0.149014, 0.151617, 0.152002, 0.16199, 0.162868, 0.162885, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.086433, 0.08961, 0.094952, 0.51636, 1.263, 2.5074");
          values ("0.135617, 0.135676, 0.143133, 0.144055, 0.14935, 0.158253, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.038031, 0.057463, 0.058838, 0.094577, 0.097721, 0.097731, 0.51636, 1.263, 2.5074");
          values ("0.147942, 0.149017, 0.151631, 0.152015, 0.162003, 0.162882, 0.162885, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.050542, 0.082484, 0.086433, 0.08961, 0.094952, 0.51636, 1.263, 2.5074");
          values ("0.156569, 0.155815, 0.156273, 0.1569, 0.157405, 0.158254, 0.8606, 2.105, 4.179");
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
            "0.130836, 0.107547, 0.095409, 0.081215, 0.072039, 0.064764, 0.048472, 0.036992, 0.024357, 0.016608", \
            "0.174658, 0.151355, 0.13908, 0.124494, 0.115018, 0.107528, 0.091042, 0.079524, 0.066717, 0.058847", \
            "0.215394, 0.191999, 0.179165, 0.163666, 0.153581, 0.145735, 0.128757, 0.117068, 0.104092, 0.09617", \
            "0.25133, 0.22753, 0.213931, 0.197336, 0.186636, 0.178333, 0.160653, 0.148714, 0.135585, 0.127552", \
            "0.282857, 0.258655, 0.244385, 0.226764, 0.215442, 0.206712, 0.188227, 0.175896, 0.162503, 0.154459", \
            "0.324547, 0.299937, 0.284908, 0.266078, 0.253885, 0.244494, 0.224827, 0.211779, 0.197674, 0.189442", \
            "0.361742, 0.336868, 0.321189, 0.301256, 0.288278, 0.278393, 0.257603, 0.243891, 0.229051, 0.220515", \
            "0.427677, 0.40217, 0.385558, 0.36398, 0.349828, 0.338956, 0.31629, 0.301312, 0.28519, 0.276081", \
            "0.521869, 0.495639, 0.47813, 0.454699, 0.438957, 0.426848, 0.401664, 0.385134, 0.367317, 0.357076", \
            "0.603849, 0.577217, 0.55902, 0.534297, 0.517513, 0.504458, 0.477362, 0.459586, 0.440632, 0.429547" \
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
            "0.130836, 0.107547, 0.095409, 0.081147, 0.071968, 0.064764, 0.048472, 0.036992, 0.024299, 0.016608", \
            "0.174658, 0.151355, 0.139049, 0.124459, 0.114885, 0.107528, 0.091042, 0.079524, 0.066658, 0.058847", \
            "0.215394, 0.191999, 0.179135, 0.163572, 0.15351, 0.145735, 0.128754, 0.117068, 0.104092, 0.096169", \
            "0.25133, 0.22753, 0.213903, 0.197245, 0.186567, 0.178333, 0.160648, 0.148714, 0.135525, 0.127548", \
            "0.282857, 0.258655, 0.244358, 0.226738, 0.215374, 0.206712, 0.188221, 0.175896, 0.162444, 0.154452", \
            "0.324547, 0.299937, 0.284883, 0.265996, 0.253757, 0.244494, 0.224827, 0.211779, 0.197674, 0.18943", \
            "0.361727, 0.336868, 0.32115, 0.301227, 0.288264, 0.278393, 0.257603, 0.243891, 0.229039, 0.220482", \
            "0.427677, 0.40217, 0.385533, 0.363974, 0.349767, 0.338956, 0.31629, 0.301312, 0.285189, 0.275984", \
            "0.521869, 0.495639, 0.47813, 0.454699, 0.438937, 0.426848, 0.401649, 0.385134, 0.367317, 0.357052", \
            "0.603849, 0.577217, 0.558996, 0.534297, 0.517469, 0.504458, 0.477362, 0.459586, 0.440626, 0.429475" \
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
            "0.130828, 0.107488, 0.095378, 0.081215, 0.072039, 0.064749, 0.048412, 0.036952, 0.024357, 0.016604", \
            "0.174648, 0.151292, 0.13908, 0.124494, 0.115018, 0.107448, 0.090983, 0.07942, 0.066717, 0.058845", \
            "0.215384, 0.191933, 0.179165, 0.163666, 0.153581, 0.145714, 0.128757, 0.117027, 0.104089, 0.09617", \
            "0.251318, 0.227398, 0.213931, 0.197336, 0.186636, 0.17831, 0.160653, 0.148672, 0.135585, 0.127552", \
            "0.282844, 0.258582, 0.244385, 0.226764, 0.215442, 0.206686, 0.188227, 0.175853, 0.162503, 0.154459", \
            "0.324469, 0.299859, 0.284908, 0.266078, 0.253885, 0.244465, 0.224772, 0.211736, 0.197671, 0.189442", \
            "0.361742, 0.336723, 0.321189, 0.301256, 0.288278, 0.278314, 0.257567, 0.243802, 0.229051, 0.220515", \
            "0.427642, 0.402087, 0.385558, 0.36398, 0.349828, 0.338866, 0.316253, 0.301279, 0.28519, 0.276081", \
            "0.521811, 0.495589, 0.478121, 0.454656, 0.438957, 0.426796, 0.401664, 0.385083, 0.367288, 0.357076", \
            "0.603833, 0.577089, 0.55902, 0.534276, 0.517513, 0.504394, 0.477307, 0.459584, 0.440632, 0.429547" \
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
            "-0.106407, -0.088112, -0.078336, -0.066464, -0.058309, -0.052021, -0.038261, -0.02875, -0.018478, -0.012148", \
            "-0.150257, -0.131858, -0.121833, -0.109466, -0.10104, -0.094543, -0.080684, -0.071147, -0.060792, -0.054339", \
            "-0.190622, -0.171567, -0.160965, -0.147782, -0.138929, -0.132205, -0.118103, -0.108544, -0.098088, -0.091497", \
            "-0.224537, -0.204906, -0.193663, -0.179843, -0.170575, -0.163662, -0.149254, -0.139694, -0.129269, -0.122689", \
            "-0.25388, -0.233777, -0.222067, -0.207639, -0.197989, -0.190803, -0.175991, -0.16635, -0.155837, -0.149287", \
            "-0.292502, -0.271824, -0.259538, -0.244339, -0.234155, -0.226602, -0.211115, -0.201095, -0.190376, -0.183829", \
            "-0.326544, -0.305559, -0.29276, -0.27702, -0.266398, -0.258521, -0.242474, -0.232128, -0.221075, -0.21444", \
            "-0.38604, -0.364771, -0.351379, -0.334751, -0.323576, -0.315258, -0.298278, -0.287407, -0.275813, -0.268967", \
            "-0.46987, -0.448571, -0.4347, -0.41735, -0.405665, -0.39682, -0.378992, -0.367608, -0.355433, -0.348424", \
            "-0.541803, -0.520694, -0.506804, -0.489081, -0.477154, -0.468153, -0.450004, -0.4384, -0.426185, -0.419073" \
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
            "-0.106407, -0.088112, -0.078336, -0.066464, -0.058309, -0.052021, -0.038261, -0.02875, -0.018478, -0.012148", \
            "-0.150257, -0.131858, -0.121833, -0.109466, -0.10104, -0.094543, -0.080684, -0.071147, -0.060792, -0.054339", \
            "-0.190622, -0.171567, -0.160965, -0.147782, -0.138929, -0.132205, -0.118103, -0.108544, -0.098088, -0.091497", \
            "-0.224537, -0.204906, -0.193663, -0.179843, -0.170575, -0.163662, -0.149254, -0.139694, -0.129269, -0.122689", \
            "-0.25388, -0.233777, -0.222067, -0.207639, -0.197989, -0.190803, -0.175991, -0.16635, -0.155837, -0.149287", \
            "-0.292502, -0.271824, -0.259538, -0.244339, -0.234155, -0.226602, -0.211115, -0.201095, -0.190376, -0.183829", \
            "-0.326544, -0.305559, -0.29276, -0.27702, -0.266398, -0.258521, -0.242474, -0.232128, -0.221075, -0.21444", \
            "-0.38604, -0.364771, -0.351379, -0.334751, -0.323576, -0.315258, -0.298278, -0.287407, -0.275813, -0.268967", \
            "-0.46987, -0.448571, -0.4347, -0.41735, -0.405665, -0.39682, -0.378992, -0.367608, -0.355433, -0.348424", \
            "-0.541803, -0.520694, -0.506804, -0.489081, -0.477154, -0.468153, -0.450004, -0.4384, -0.426185, -0.419073" \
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
            "-0.106407, -0.088112, -0.078336, -0.066464, -0.058309, -0.052021, -0.038261, -0.02875, -0.018478, -0.012148", \
            "-0.150257, -0.131858, -0.121833, -0.109466, -0.10104, -0.094543, -0.080684, -0.071147, -0.060792, -0.054339", \
            "-0.190622, -0.171567, -0.160965, -0.147782, -0.138929, -0.132205, -0.118103, -0.108544, -0.098088, -0.091497", \
            "-0.224537, -0.204906, -0.193663, -0.179843, -0.170575, -0.163662, -0.149254, -0.139694, -0.129269, -0.122689", \
            "-0.25388, -0.233777, -0.222067, -0.207639, -0.197989, -0.190803, -0.175991, -0.16635, -0.155837, -0.149287", \
            "-0.292502, -0.271824, -0.259538, -0.244339, -0.234155, -0.226602, -0.211115, -0.201095, -0.190376, -0.183829", \
            "-0.326544, -0.305559, -0.29276, -0.27702, -0.266398, -0.258521, -0.242474, -0.232128, -0.221075, -0.21444", \
            "-0.38604, -0.364771, -0.351379, -0.334751, -0.323576, -0.315258, -0.298278, -0.287407, -0.275813, -0.268967", \
            "-0.46987, -0.448571, -0.4347, -0.41735, -0.405665, -0.39682, -0.378992, -0.367608, -0.355433, -0.348424", \
            "-0.541803, -0.520694, -0.506804, -0.489081, -0.477154, -0.468153, -0.450004, -0.4384, -0.426185, -0.419073" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080032, 0.12702, 0.129562, 0.51636, 1.263, 2.5074");
          values ("0.108441, 0.116538, 0.132859, 0.133387, 0.2117, 0.215937, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080032, 0.12702, 0.129562, 0.51636, 1.263, 2.5074");
          values ("0.115794, 0.142043, 0.169023, 0.169931, 0.213575, 0.215937, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.048827, 0.079054, 0.080032, 0.12702, 0.129562, 0.51636, 1.263, 2.5074");
          values ("0.115794, 0.142043, 0.169023, 0.169931, 0.213575, 0.215937, 0.8606, 2.105, 4.179");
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
