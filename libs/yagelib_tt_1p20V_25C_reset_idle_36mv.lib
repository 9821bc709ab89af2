library (yagelib_tt_1p20V_25C_reset_idle_36mv) {
  comment : "Written by yagelib from its own ngspice runs, run 847f52d-625bf15e, ageing condition reset_idle_36mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.049965, 0.073858, 0.075561, 0.51636, 1.263, 2.5074");
          values ("0.070448, 0.07422, 0.082665, 0.083275, 0.123097, 0.125935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.095316, 0.51636, 1.263, 2.5074");
          values ("0.156457, 0.155515, 0.156136, 0.156756, 0.15886, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.049965, 0.073858, 0.075561, 0.51636, 1.263, 2.5074");
          values ("0.112479, 0.113751, 0.116493, 0.11669, 0.124659, 0.125935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.095316, 0.51636, 1.263, 2.5074");
          values ("0.139503, 0.138953, 0.145823, 0.149282, 0.15886, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.049965, 0.073858, 0.075561, 0.51636, 1.263, 2.5074");
          values ("0.112479, 0.113751, 0.116493, 0.11669, 0.124659, 0.125935, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.095316, 0.51636, 1.263, 2.5074");
          values ("0.156457, 0.155515, 0.156136, 0.156756, 0.15886, 0.8606, 2.105, 4.179");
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
            "0.133069, 0.108547, 0.095823, 0.081116, 0.071565, 0.063967, 0.046877, 0.034915, 0.021747, 0.013892", \
            "0.177646, 0.153145, 0.140283, 0.125186, 0.115322, 0.10751, 0.090244, 0.07814, 0.064919, 0.056829", \
            "0.21863, 0.194148, 0.180681, 0.164646, 0.154158, 0.146052, 0.128298, 0.116052, 0.102621, 0.094454", \
            "0.254888, 0.230073, 0.215806, 0.19856, 0.187407, 0.178843, 0.160415, 0.147886, 0.134269, 0.125946", \
            "0.286614, 0.261467, 0.246555, 0.228254, 0.21636, 0.207336, 0.188079, 0.175188, 0.161308, 0.152984", \
            "0.328539, 0.302943, 0.287191, 0.267719, 0.254886, 0.245179, 0.22473, 0.211112, 0.19667, 0.187995", \
            "0.365854, 0.340044, 0.323687, 0.303042, 0.289429, 0.279116, 0.257632, 0.243364, 0.228127, 0.2191", \
            "0.431931, 0.40553, 0.38825, 0.365906, 0.351062, 0.339739, 0.316355, 0.300942, 0.284369, 0.274688", \
            "0.526226, 0.499048, 0.480854, 0.456616, 0.44019, 0.427651, 0.401909, 0.384927, 0.366701, 0.355955", \
            "0.608254, 0.580491, 0.561633, 0.536106, 0.518704, 0.505227, 0.47761, 0.459563, 0.440136, 0.428531" \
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
            "-0.103459, -0.085266, -0.075745, -0.063889, -0.055627, -0.049084, -0.035081, -0.02554, -0.015055, -0.008788", \
            "-0.148037, -0.129805, -0.12001, -0.107627, -0.099072, -0.092471, -0.078291, -0.068687, -0.058148, -0.051608", \
            "-0.188552, -0.169734, -0.159353, -0.14613, -0.137205, -0.130388, -0.115955, -0.106365, -0.095694, -0.089115", \
            "-0.222583, -0.203101, -0.192056, -0.178228, -0.168931, -0.161899, -0.14729, -0.137637, -0.126991, -0.120412", \
            "-0.251926, -0.232014, -0.220461, -0.20595, -0.196282, -0.188958, -0.174016, -0.164221, -0.153599, -0.147099", \
            "-0.290511, -0.269974, -0.257797, -0.242562, -0.232406, -0.224711, -0.209047, -0.198939, -0.188161, -0.181622", \
            "-0.324487, -0.303638, -0.290991, -0.27519, -0.264546, -0.256558, -0.240327, -0.229907, -0.218817, -0.21216", \
            "-0.383718, -0.362605, -0.349324, -0.332644, -0.321472, -0.313064, -0.295964, -0.285035, -0.273487, -0.266596", \
            "-0.466864, -0.445701, -0.431961, -0.414598, -0.403016, -0.394246, -0.376453, -0.365067, -0.353068, -0.345942", \
            "-0.53829, -0.517284, -0.503388, -0.485829, -0.47413, -0.465224, -0.447177, -0.435683, -0.423479, -0.416353" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075129, 0.126288, 0.129285, 0.51636, 1.263, 2.5074");
          values ("0.097628, 0.106554, 0.123564, 0.125215, 0.21048, 0.215475, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075129, 0.126288, 0.129285, 0.51636, 1.263, 2.5074");
          values ("0.11466, 0.138624, 0.163251, 0.164709, 0.212277, 0.215475, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075129, 0.126288, 0.129285, 0.51636, 1.263, 2.5074");
          values ("0.11466, 0.138624, 0.163251, 0.164709, 0.212277, 0.215475, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.04715, 0.060539, 0.061416, 0.51636, 1.263, 2.5074");
          values ("0.062306, 0.068199, 0.077571, 0.078583, 0.100898, 0.10236, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.089539, 0.093534, 0.51636, 1.263, 2.5074");
          values ("0.154042, 0.1531, 0.153886, 0.154456, 0.154621, 0.15589, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.04715, 0.060539, 0.061416, 0.51636, 1.263, 2.5074");
          values ("0.085353, 0.088433, 0.093664, 0.094072, 0.101601, 0.10236, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.089539, 0.093534, 0.51636, 1.263, 2.5074");
          values ("0.142245, 0.141146, 0.146933, 0.148597, 0.149232, 0.15589, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.04715, 0.060539, 0.061416, 0.51636, 1.263, 2.5074");
          values ("0.085353, 0.088433, 0.093664, 0.094072, 0.101601, 0.10236, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.089539, 0.093534, 0.51636, 1.263, 2.5074");
          values ("0.154042, 0.1531, 0.153886, 0.154456, 0.154621, 0.15589, 0.8606, 2.105, 4.179");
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
            "0.135979, 0.110381, 0.096892, 0.081829, 0.072078, 0.064417, 0.047527, 0.035442, 0.022045, 0.013883", \
            "0.180518, 0.155017, 0.141392, 0.125898, 0.115874, 0.108047, 0.090894, 0.078745, 0.065138, 0.056898", \
            "0.221384, 0.195981, 0.181829, 0.165437, 0.154749, 0.146599, 0.129026, 0.116736, 0.102997, 0.094522", \
            "0.25772, 0.231868, 0.217031, 0.199409, 0.188037, 0.179448, 0.16126, 0.148701, 0.134723, 0.126131", \
            "0.289211, 0.263145, 0.247625, 0.229006, 0.216951, 0.207922, 0.188962, 0.176213, 0.161996, 0.153209", \
            "0.33059, 0.30423, 0.287948, 0.268138, 0.255282, 0.245677, 0.225692, 0.212401, 0.197593, 0.188493", \
            "0.367437, 0.340862, 0.324053, 0.303208, 0.289551, 0.279448, 0.258516, 0.244683, 0.229362, 0.219871", \
            "0.432527, 0.405483, 0.387815, 0.365398, 0.350559, 0.339573, 0.317161, 0.302477, 0.286181, 0.276104", \
            "0.525099, 0.497509, 0.478981, 0.454777, 0.43862, 0.426447, 0.402194, 0.386457, 0.36929, 0.358472", \
            "0.605328, 0.577269, 0.558116, 0.532935, 0.515802, 0.503004, 0.477266, 0.460982, 0.443269, 0.43206" \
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
            "-0.100979, -0.083232, -0.073845, -0.061829, -0.053484, -0.046877, -0.032527, -0.022883, -0.012384, -0.006103", \
            "-0.145596, -0.127712, -0.11811, -0.105605, -0.096929, -0.090195, -0.075854, -0.066118, -0.055438, -0.048962", \
            "-0.186072, -0.167505, -0.157297, -0.14407, -0.134983, -0.128044, -0.113479, -0.103728, -0.092945, -0.08643", \
            "-0.21979, -0.200618, -0.189805, -0.175894, -0.166514, -0.15939, -0.14458, -0.134844, -0.124163, -0.117609", \
            "-0.248977, -0.229277, -0.217937, -0.20342, -0.193669, -0.186282, -0.17115, -0.16135, -0.150694, -0.144179", \
            "-0.287094, -0.266964, -0.25496, -0.239799, -0.229481, -0.221761, -0.206024, -0.195863, -0.1851, -0.178545", \
            "-0.320757, -0.300198, -0.287842, -0.272036, -0.261387, -0.253413, -0.23707, -0.226626, -0.215599, -0.209006", \
            "-0.379373, -0.358486, -0.345452, -0.328967, -0.317854, -0.309412, -0.292327, -0.281459, -0.269986, -0.263158", \
            "-0.461571, -0.440582, -0.427093, -0.409998, -0.398529, -0.38993, -0.372181, -0.360946, -0.349069, -0.342085", \
            "-0.532128, -0.511139, -0.497494, -0.480321, -0.468852, -0.460058, -0.442348, -0.430976, -0.41908, -0.412096" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068025, 0.123806, 0.126823, 0.51636, 1.263, 2.5074");
          values ("0.082431, 0.087202, 0.094004, 0.112066, 0.113375, 0.206343, 0.211372, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068025, 0.123806, 0.126823, 0.51636, 1.263, 2.5074");
          values ("0.111806, 0.122241, 0.132832, 0.154387, 0.155578, 0.207906, 0.211372, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.068025, 0.123806, 0.126823, 0.51636, 1.263, 2.5074");
          values ("0.111806, 0.122241, 0.132832, 0.154387, 0.155578, 0.207906, 0.211372, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
