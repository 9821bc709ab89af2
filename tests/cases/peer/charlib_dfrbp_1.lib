library (charlib_tt_1p20V_25C) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit : "1pF";

  /* SG13G2_DFRBP_1 */
  cell (SG13G2_DFRBP_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      capacitance : 0.001800;
      clock : true;
    }
    pin (D) {
      direction : input;
      capacitance : 0.001500;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.090000, 0.110000", \
            "0.300000, 0.320000");
        }
        fall_constraint (setup_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.120000, 0.130000", \
            "0.400000, 0.410000");
        }
      }
    }
    pin (Q) {
      direction : output;
      capacitance : 0.000000;
      function : "D";
      timing () {
        related_pin : "Q";
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.205488, 0.295088, 0.357488, 0.460688, 0.633488, 0.921488, 1.401488", \
            "0.211728, 0.301328, 0.363728, 0.466928, 0.639728, 0.927728, 1.407728", \
            "0.217920, 0.307520, 0.369920, 0.473120, 0.645920, 0.933920, 1.413920", \
            "0.230352, 0.319952, 0.382352, 0.485552, 0.658352, 0.946352, 1.426352", \
            "0.255264, 0.344864, 0.407264, 0.510464, 0.683264, 0.971264, 1.451264", \
            "0.305040, 0.394640, 0.457040, 0.560240, 0.733040, 1.021040, 1.501040", \
            "0.404592, 0.494192, 0.556592, 0.659792, 0.832592, 1.120592, 1.600592");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.214302, 0.281502, 0.328302, 0.405702, 0.535302, 0.751302, 1.111302", \
            "0.219762, 0.286962, 0.333762, 0.411162, 0.540762, 0.756762, 1.116762", \
            "0.225180, 0.292380, 0.339180, 0.416580, 0.546180, 0.762180, 1.122180", \
            "0.236058, 0.303258, 0.350058, 0.427458, 0.557058, 0.773058, 1.133058", \
            "0.257856, 0.325056, 0.371856, 0.449256, 0.578856, 0.794856, 1.154856", \
            "0.301410, 0.368610, 0.415410, 0.492810, 0.622410, 0.838410, 1.198410", \
            "0.388518, 0.455718, 0.502518, 0.579918, 0.709518, 0.925518, 1.285518");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046686, 0.192286, 0.293686, 0.461386, 0.742186, 1.210186, 1.990186", \
            "0.047466, 0.193066, 0.294466, 0.462166, 0.742966, 1.210966, 1.990966", \
            "0.048240, 0.193840, 0.295240, 0.462940, 0.743740, 1.211740, 1.991740", \
            "0.049794, 0.195394, 0.296794, 0.464494, 0.745294, 1.213294, 1.993294", \
            "0.052908, 0.198508, 0.299908, 0.467608, 0.748408, 1.216408, 1.996408", \
            "0.059130, 0.204730, 0.306130, 0.473830, 0.754630, 1.222630, 2.002630", \
            "0.071574, 0.217174, 0.318574, 0.486274, 0.767074, 1.235074, 2.015074");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034686, 0.135486, 0.205686, 0.321786, 0.516186, 0.840186, 1.380186", \
            "0.035466, 0.136266, 0.206466, 0.322566, 0.516966, 0.840966, 1.380966", \
            "0.036240, 0.137040, 0.207240, 0.323340, 0.517740, 0.841740, 1.381740", \
            "0.037794, 0.138594, 0.208794, 0.324894, 0.519294, 0.843294, 1.383294", \
            "0.040908, 0.141708, 0.211908, 0.328008, 0.522408, 0.846408, 1.386408", \
            "0.047130, 0.147930, 0.218130, 0.334230, 0.528630, 0.852630, 1.392630", \
            "0.059574, 0.160374, 0.230574, 0.346674, 0.541074, 0.865074, 1.405074");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001200;
    }
  }
}
