library (yagelib_tt_1p20V_25C_clock_parked_low) {
  comment : "Written by yagelib from its own ngspice runs, run 703630b-aa656da5, ageing condition clock_parked_low";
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
          index_1 ("0.0186, 0.033912, 0.048646, 0.049224, 0.073621, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.068217, 0.072613, 0.081077, 0.08204, 0.122702, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.09289, 0.102511, 0.51636, 1.263, 2.5074");
          values ("0.165927, 0.165595, 0.166615, 0.167886, 0.168647, 0.170852, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        when : "D";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.048646, 0.049224, 0.073621, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109727, 0.110772, 0.113201, 0.113299, 0.122702, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.09289, 0.102511, 0.51636, 1.263, 2.5074");
          values ("0.14621, 0.145936, 0.152923, 0.154107, 0.154817, 0.170852, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.033912, 0.048646, 0.049224, 0.073621, 0.073858, 0.51636, 1.263, 2.5074");
          values ("0.109727, 0.110772, 0.113201, 0.113299, 0.122702, 0.123097, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.051312, 0.084025, 0.089569, 0.09289, 0.102511, 0.51636, 1.263, 2.5074");
          values ("0.165927, 0.165595, 0.166615, 0.167886, 0.168647, 0.170852, 0.8606, 2.105, 4.179");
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
            "0.136594, 0.112154, 0.099416, 0.085227, 0.076797, 0.070728, 0.058764, 0.052273, 0.049517, 0.052322", \
            "0.181086, 0.156653, 0.14384, 0.129268, 0.120458, 0.114174, 0.10217, 0.095736, 0.092856, 0.095529", \
            "0.222023, 0.197586, 0.184205, 0.168704, 0.159312, 0.152742, 0.140159, 0.133669, 0.130577, 0.133169", \
            "0.258218, 0.233379, 0.21921, 0.202535, 0.192471, 0.185399, 0.172196, 0.165383, 0.162113, 0.164633", \
            "0.289893, 0.264646, 0.249876, 0.232154, 0.221404, 0.213816, 0.199714, 0.192572, 0.18912, 0.19159", \
            "0.331775, 0.306104, 0.290496, 0.271497, 0.25977, 0.251556, 0.236221, 0.228406, 0.224246, 0.226424", \
            "0.369172, 0.34315, 0.326898, 0.306757, 0.294187, 0.28533, 0.268793, 0.260347, 0.255464, 0.257329", \
            "0.435348, 0.408708, 0.391469, 0.369432, 0.355489, 0.345504, 0.326988, 0.317305, 0.311079, 0.312294", \
            "0.529353, 0.501966, 0.483636, 0.459622, 0.443995, 0.432612, 0.411386, 0.400154, 0.392141, 0.392051", \
            "0.610703, 0.582767, 0.563831, 0.538562, 0.521762, 0.509419, 0.486076, 0.47358, 0.464136, 0.463074" \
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
            "-0.105631, -0.087967, -0.078649, -0.067526, -0.060531, -0.055613, -0.046921, -0.042964, -0.04273, -0.04689", \
            "-0.150185, -0.132419, -0.122852, -0.111251, -0.104017, -0.098959, -0.090244, -0.086277, -0.085965, -0.090066", \
            "-0.190676, -0.172241, -0.162074, -0.149721, -0.14205, -0.136781, -0.127866, -0.123947, -0.123591, -0.127592", \
            "-0.224518, -0.205477, -0.194701, -0.181687, -0.173639, -0.168123, -0.158995, -0.155125, -0.154867, -0.158955", \
            "-0.253817, -0.234284, -0.223003, -0.209335, -0.200841, -0.195151, -0.185607, -0.181611, -0.181351, -0.185533", \
            "-0.292315, -0.27218, -0.260214, -0.245713, -0.236732, -0.230618, -0.22044, -0.216185, -0.215712, -0.219944", \
            "-0.326213, -0.305703, -0.293274, -0.278174, -0.268673, -0.262205, -0.251414, -0.246814, -0.246108, -0.25024", \
            "-0.385485, -0.364482, -0.351421, -0.335303, -0.325088, -0.318066, -0.306321, -0.301254, -0.300082, -0.303963", \
            "-0.468569, -0.447348, -0.433707, -0.416772, -0.405964, -0.398434, -0.38566, -0.380041, -0.378286, -0.381698", \
            "-0.539145, -0.518014, -0.504318, -0.487143, -0.47612, -0.468335, -0.455131, -0.449262, -0.447331, -0.450649" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "!CLK";
        sdf_cond : "~CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075288, 0.126288, 0.130756, 0.51636, 1.263, 2.5074");
          values ("0.098247, 0.107297, 0.124386, 0.12548, 0.21048, 0.217927, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        when : "CLK";
        sdf_cond : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075288, 0.126288, 0.130756, 0.51636, 1.263, 2.5074");
          values ("0.115827, 0.139986, 0.164665, 0.166302, 0.213768, 0.217927, 0.8606, 2.105, 4.179");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.046064, 0.073529, 0.075288, 0.126288, 0.130756, 0.51636, 1.263, 2.5074");
          values ("0.115827, 0.139986, 0.164665, 0.166302, 0.213768, 0.217927, 0.8606, 2.105, 4.179");
        }
      }
    }
  }
}
