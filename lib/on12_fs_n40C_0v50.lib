/* on12_fs_n40C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_fs_n40C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.5;
  operating_conditions (fs_n40C_0v50) {
    process : 1;
    temperature : -40;
    voltage : 0.5;
  }
  default_operating_conditions : fs_n40C_0v50;
  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_capacitance : 16;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (on12_fill_1) {
    area : 1.8768;
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (on12_fill_2) {
    area : 3.7536;
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 0.0158694;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000584275;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.000653395;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.000612355;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.0137304;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.050686;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.000653125;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.0506845;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00935105;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A0) {
      direction : input;
      /* rise_capacitance with !A1&!S, fall_capacitance with A1&!S */
      capacitance : 8.85046;
      rise_capacitance : 8.85046;
      fall_capacitance : 5.24836;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.82853;
      rise_capacitance : 6.02077;
      fall_capacitance : 9.82853;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 7.81294;
      rise_capacitance : 7.80802;
      fall_capacitance : 7.81294;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "10741.7, 11744.5, 14806.6", \
            "12356.1, 13359, 16421.5", \
            "17974.9, 18980.3, 22044.9" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "1879.84, 2325.98, 5658.52", \
            "1880.71, 2327.63, 5658.6", \
            "1887.14, 2335.7, 5661.38" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "57994.7, 60616, 65505.9", \
            "57108.9, 59731, 64621.1", \
            "55211.1, 57834.8, 62731.1" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "5715.59, 6150.78, 6878.5", \
            "5716.35, 6152, 6879.16", \
            "5729.07, 6161.56, 6888.22" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.0131648, 0.0183336, 0.027107", \
            "0.00184994, 0.00699269, 0.0158012", \
            "-0.0258004, -0.0202675, -0.014269" \
          );
        }
        fall_power (energy_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.68069, 1.68481, 1.69339", \
            "1.67531, 1.67949, 1.68807", \
            "1.67058, 1.67481, 1.68309" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.1115e+06, 1.1624e+06, 1.27495e+06", \
            "1.08296e+06, 1.13386e+06, 1.24652e+06", \
            "1.0452e+06, 1.09617e+06, 1.20889e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "121552, 142573, 173394", \
            "121642, 142690, 173506", \
            "121913, 142917, 173776" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "41641.1, 44083.6, 48564.7", \
            "83314.7, 85758.1, 90238.4", \
            "225122, 228160, 233201" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "5116.32, 5426.6, 5978.73", \
            "5115.3, 5426.86, 5982.61", \
            "6845.25, 6682.59, 6502.18" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.789459, 0.764355, 0.721976", \
            "0.770129, 0.744925, 0.702468", \
            "0.750988, 0.726249, 0.684024" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.68072, 1.68558, 1.69548", \
            "1.66532, 1.67014, 1.67902", \
            "1.65041, 1.65304, 1.65982" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.13057e+06, 1.18144e+06, 1.29394e+06", \
            "1.15825e+06, 1.20912e+06, 1.32173e+06", \
            "1.29555e+06, 1.34648e+06, 1.45914e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "121476, 142490, 173315", \
            "121569, 142603, 173424", \
            "121804, 142795, 173670" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "60063.6, 62685.4, 67576.2", \
            "94401.7, 97054.1, 101984", \
            "200739, 205153, 212808" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "5721.38, 6155.39, 6881.99", \
            "5797.87, 6223.45, 6935.24", \
            "10098.1, 10282.5, 10422.4" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.2081, 0.183022, 0.140558", \
            "0.188135, 0.162956, 0.120563", \
            "0.172194, 0.146822, 0.105669" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.02925, 2.03365, 2.04214", \
            "2.08211, 2.0862, 2.0942", \
            "2.34735, 2.34903, 2.35429" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.000273219;
    leakage_power () {
      when : "!A";
      value : 3.62124e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.000510225;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 2.32164;
      rise_capacitance : 2.32134;
      fall_capacitance : 2.32164;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "737.841, 1293.75, 4142.1", \
            "1973.72, 2526.16, 5377.18", \
            "5678.55, 6732.25, 9650.02" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "639.411, 1408.12, 5405.36", \
            "670.694, 1408.1, 5405.34", \
            "1927.03, 2156.2, 5405.73" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "284.892, 366.335, 786.22", \
            "1605.34, 1749.29, 2176.88", \
            "5280.78, 5851.49, 6898.71" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "88.0248, 193.643, 743.101", \
            "241.817, 278.879, 743.189", \
            "988.614, 1075.22, 1196.48" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.523569, 0.528854, 0.534077", \
            "0.511637, 0.516482, 0.524271", \
            "0.505757, 0.510597, 0.515945" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0559858, -0.0529583, -0.0509336", \
            "-0.0695756, -0.0634801, -0.0551874", \
            "-0.0779344, -0.0727171, -0.0632076" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 0.00081532;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00105297;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A0) {
      direction : input;
      /* rise_capacitance with !A1&!S, fall_capacitance with !A1&!S */
      capacitance : 5.58823;
      rise_capacitance : 5.58823;
      fall_capacitance : 5.58693;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.75558;
      rise_capacitance : 5.75418;
      fall_capacitance : 5.75558;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.14775;
      rise_capacitance : 5.14775;
      fall_capacitance : 5.14728;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1990.74, 2548.08, 5402.1", \
            "3230.45, 3787.66, 6641.29", \
            "7687.83, 8244.36, 11097" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "647.562, 1416.11, 5413.27", \
            "647.313, 1416.24, 5413.28", \
            "651.697, 1417.66, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2639.67, 2779.98, 3251.33", \
            "3937.88, 4078.33, 4549.7", \
            "8524.35, 8664.63, 9136.47" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "273.022, 362.233, 860.16", \
            "274.069, 362.909, 860.311", \
            "275.305, 364.163, 860.515" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.176451, 0.18204, 0.190702", \
            "0.156909, 0.162566, 0.170606", \
            "0.141428, 0.146804, 0.154499" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.42026, 1.42828, 1.43653", \
            "1.40608, 1.41386, 1.42177", \
            "1.39615, 1.40309, 1.41188" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2012.44, 2569.75, 5423.65", \
            "3241.58, 3798.51, 6651.9", \
            "7695.41, 8252.12, 11104" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "647.561, 1416.11, 5413.28", \
            "648.174, 1416.02, 5413.28", \
            "650.59, 1416.95, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2533.8, 2674.11, 3145.32", \
            "3898.41, 4038.81, 4509.8", \
            "8506.44, 8646.93, 9118.81" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "273.036, 362.218, 860.174", \
            "273.838, 363.223, 860.182", \
            "275.003, 364.01, 860.288" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.312532, 0.318177, 0.326729", \
            "0.294586, 0.30029, 0.308365", \
            "0.27971, 0.284948, 0.292768" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.28478, 1.29279, 1.30054", \
            "1.26882, 1.2766, 1.2843", \
            "1.25858, 1.26529, 1.27413" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2323.55, 2880.85, 5734.7", \
            "3709.6, 4266.88, 7121.17", \
            "8040.55, 8596.87, 11450.6" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "647.573, 1416.12, 5413.28", \
            "647.638, 1415.79, 5413.28", \
            "652.607, 1417.54, 5413.16" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "4342.23, 4482.48, 4953.69", \
            "5570.11, 5710.59, 6181.84", \
            "9858.15, 9998.58, 10469.9" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "273.042, 362.266, 860.183", \
            "273.88, 363.331, 860.185", \
            "273.991, 362.974, 860.362" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.315024, 0.320643, 0.329148", \
            "0.290697, 0.296553, 0.305725", \
            "0.270075, 0.275925, 0.284071" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.25975, 2.2676, 2.27535", \
            "2.24039, 2.24835, 2.25605", \
            "2.22871, 2.2367, 2.24423" \
          );
        }
      }
    }
  }
  cell (on12_tap_1) {
    area : 1.8768;
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
}
