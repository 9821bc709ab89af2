library (yagelib_tt_1p20V_25C_reset_idle_100mv) {
  comment : "Written by yagelib from its own ngspice runs, run 847f52d-625bf15e, ageing condition reset_idle_100mv";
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
          index_1 ("0.0186, 0.033912, 0.049224, 0.051446, 0.073858, 0.078967, 0.51636, 1.263, 2.5074");
          values ("0.073339, 0.07633, 0.083993, 0.085743, 0.123097, 0.131612, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.099509, 0.106809, 0.51636, 1.263, 2.5074");
          values ("0.171378, 0.171374, 0.172621, 0.173341, 0.175214, 0.178015, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051446, 0.073858, 0.078967, 0.51636, 1.263, 2.5074");
          values ("0.120526, 0.121212, 0.123212, 0.123594, 0.129556, 0.131612, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.099509, 0.106809, 0.51636, 1.263, 2.5074");
          values ("0.150753, 0.150828, 0.158167, 0.160608, 0.165848, 0.178015, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.049224, 0.051446, 0.073858, 0.078967, 0.51636, 1.263, 2.5074");
          values ("0.120526, 0.121212, 0.123212, 0.123594, 0.129556, 0.131612, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.099509, 0.106809, 0.51636, 1.263, 2.5074");
          values ("0.171378, 0.171374, 0.172621, 0.173341, 0.175214, 0.178015, 0.8606, 2.105, 4.179");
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
            "0.139319, 0.114172, 0.101448, 0.088499, 0.081487, 0.07676, 0.069221, 0.067551, 0.072372, 0.083209", \
            "0.183818, 0.158711, 0.145791, 0.132393, 0.125166, 0.120264, 0.112666, 0.110894, 0.115465, 0.126107", \
            "0.224568, 0.1995, 0.186072, 0.171677, 0.163767, 0.158611, 0.150642, 0.148767, 0.153246, 0.163692", \
            "0.260903, 0.235581, 0.221274, 0.20561, 0.196978, 0.191333, 0.182759, 0.180645, 0.184933, 0.195262", \
            "0.292708, 0.267131, 0.252102, 0.235168, 0.225735, 0.219602, 0.210266, 0.207834, 0.212011, 0.222222", \
            "0.334515, 0.308588, 0.292738, 0.274418, 0.26391, 0.257133, 0.246488, 0.243422, 0.246983, 0.257038", \
            "0.371714, 0.345356, 0.328921, 0.30937, 0.298101, 0.290601, 0.278804, 0.275024, 0.277892, 0.287635", \
            "0.436921, 0.410066, 0.3928, 0.371384, 0.358582, 0.349932, 0.33613, 0.331155, 0.33268, 0.341681", \
            "0.529351, 0.501665, 0.483433, 0.460054, 0.445581, 0.435483, 0.41894, 0.41231, 0.41217, 0.419959", \
            "0.609045, 0.580852, 0.562034, 0.537327, 0.521682, 0.510549, 0.491838, 0.483948, 0.482489, 0.48942" \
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
            "-0.106975, -0.088508, -0.079807, -0.069944, -0.063987, -0.060139, -0.055159, -0.055696, -0.063258, -0.075741", \
            "-0.151436, -0.132988, -0.123916, -0.113545, -0.107471, -0.103545, -0.098486, -0.09897, -0.106234, -0.118522", \
            "-0.19199, -0.172859, -0.163103, -0.151912, -0.145486, -0.141326, -0.136111, -0.136619, -0.143819, -0.15599", \
            "-0.226099, -0.206265, -0.195806, -0.183833, -0.177017, -0.17269, -0.167368, -0.167817, -0.175155, -0.187326", \
            "-0.25552, -0.235217, -0.224055, -0.211379, -0.204172, -0.199602, -0.19386, -0.194329, -0.201646, -0.213896", \
            "-0.293949, -0.27308, -0.261195, -0.247601, -0.239711, -0.23472, -0.228344, -0.228568, -0.235817, -0.248067", \
            "-0.327769, -0.306489, -0.294038, -0.279683, -0.271265, -0.265933, -0.258921, -0.258745, -0.26577, -0.277941", \
            "-0.386248, -0.364675, -0.351306, -0.335808, -0.326716, -0.320784, -0.312791, -0.312021, -0.318526, -0.330434", \
            "-0.467515, -0.445845, -0.431753, -0.415132, -0.405386, -0.398999, -0.389917, -0.38855, -0.3945, -0.406125", \
            "-0.536594, -0.514963, -0.500598, -0.483508, -0.473372, -0.46679, -0.457278, -0.455608, -0.461236, -0.472782" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.077527, 0.126288, 0.13528, 0.51636, 1.263, 2.5074");
          values ("0.099347, 0.108546, 0.125673, 0.129212, 0.21048, 0.225467, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.077527, 0.126288, 0.13528, 0.51636, 1.263, 2.5074");
          values ("0.117472, 0.141866, 0.166611, 0.170267, 0.21591, 0.225467, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.077527, 0.126288, 0.13528, 0.51636, 1.263, 2.5074");
          values ("0.117472, 0.141866, 0.166611, 0.170267, 0.21591, 0.225467, 0.8606, 2.105, 4.179");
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
          index_1 ("0.0186, 0.032454, 0.046308, 0.047992, 0.060539, 0.064049, 0.51636, 1.263, 2.5074");
          values ("0.064337, 0.069683, 0.078664, 0.079987, 0.100898, 0.106748, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.100902, 0.105054, 0.51636, 1.263, 2.5074");
          values ("0.168808, 0.168685, 0.170136, 0.170698, 0.173353, 0.17509, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047992, 0.060539, 0.064049, 0.51636, 1.263, 2.5074");
          values ("0.090587, 0.093043, 0.097492, 0.098171, 0.104258, 0.106748, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.100902, 0.105054, 0.51636, 1.263, 2.5074");
          values ("0.154433, 0.153959, 0.160058, 0.161745, 0.16817, 0.17509, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.032454, 0.046308, 0.047992, 0.060539, 0.064049, 0.51636, 1.263, 2.5074");
          values ("0.090587, 0.093043, 0.097492, 0.098171, 0.104258, 0.106748, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051411, 0.084222, 0.088597, 0.100902, 0.105054, 0.51636, 1.263, 2.5074");
          values ("0.168808, 0.168685, 0.170136, 0.170698, 0.173353, 0.17509, 0.8606, 2.105, 4.179");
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
            "0.143088, 0.116904, 0.103298, 0.089719, 0.08239, 0.077581, 0.070183, 0.068616, 0.073373, 0.084068", \
            "0.187627, 0.161404, 0.147681, 0.133672, 0.126147, 0.121201, 0.113628, 0.111934, 0.116506, 0.127005", \
            "0.228337, 0.202231, 0.188, 0.172937, 0.164827, 0.159587, 0.151682, 0.149939, 0.154403, 0.164708", \
            "0.264751, 0.238372, 0.22332, 0.206929, 0.198037, 0.192329, 0.183877, 0.181934, 0.186169, 0.196434", \
            "0.296321, 0.269746, 0.254031, 0.236545, 0.226873, 0.220696, 0.211541, 0.209319, 0.213481, 0.223629", \
            "0.33766, 0.310792, 0.294315, 0.275599, 0.26493, 0.25809, 0.247802, 0.245072, 0.248804, 0.258757", \
            "0.374312, 0.347229, 0.330225, 0.310278, 0.29877, 0.291343, 0.28, 0.276763, 0.280143, 0.289823", \
            "0.438621, 0.411133, 0.393391, 0.371721, 0.35884, 0.350271, 0.337219, 0.333051, 0.335556, 0.344796", \
            "0.529474, 0.501337, 0.482731, 0.45923, 0.444714, 0.434943, 0.41946, 0.414103, 0.415697, 0.424438", \
            "0.607594, 0.579027, 0.559835, 0.535162, 0.51963, 0.508922, 0.491641, 0.485543, 0.486472, 0.495136" \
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
            "-0.104338, -0.086318, -0.077751, -0.067844, -0.061765, -0.057756, -0.052449, -0.052903, -0.060274, -0.072802", \
            "-0.148799, -0.130701, -0.121899, -0.111543, -0.105249, -0.101172, -0.095815, -0.096123, -0.103328, -0.115583", \
            "-0.189275, -0.170552, -0.160969, -0.149773, -0.143186, -0.138962, -0.133479, -0.133718, -0.140836, -0.152973", \
            "-0.22311, -0.203645, -0.193398, -0.181538, -0.1746, -0.170132, -0.164541, -0.164902, -0.172093, -0.184191", \
            "-0.252258, -0.232285, -0.221453, -0.20885, -0.201482, -0.196848, -0.190916, -0.191165, -0.198507, -0.210644", \
            "-0.290394, -0.269816, -0.258221, -0.24476, -0.236844, -0.231771, -0.225223, -0.225243, -0.232463, -0.244639", \
            "-0.323765, -0.302893, -0.290693, -0.276528, -0.268145, -0.26271, -0.255547, -0.255259, -0.262201, -0.274416", \
            "-0.381609, -0.360244, -0.347297, -0.332097, -0.32301, -0.317097, -0.309045, -0.308142, -0.314683, -0.326635", \
            "-0.461896, -0.440361, -0.426637, -0.410441, -0.400807, -0.394513, -0.385553, -0.384172, -0.390176, -0.401922", \
            "-0.530074, -0.508538, -0.494503, -0.477838, -0.46797, -0.461461, -0.452169, -0.45067, -0.456479, -0.468147" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070194, 0.123806, 0.131348, 0.51636, 1.263, 2.5074");
          values ("0.084228, 0.088998, 0.095957, 0.114097, 0.11699, 0.206343, 0.218913, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070194, 0.123806, 0.131348, 0.51636, 1.263, 2.5074");
          values ("0.114462, 0.125053, 0.135801, 0.157543, 0.160744, 0.211245, 0.218913, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.030631, 0.042662, 0.066724, 0.070194, 0.123806, 0.131348, 0.51636, 1.263, 2.5074");
          values ("0.114462, 0.125053, 0.135801, 0.157543, 0.160744, 0.211245, 0.218913, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
