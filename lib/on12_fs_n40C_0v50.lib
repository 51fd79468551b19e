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
      capacitance : 8.8372;
      rise_capacitance : 8.8372;
      fall_capacitance : 5.23923;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.50192;
      rise_capacitance : 5.98352;
      fall_capacitance : 6.50192;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 7.82828;
      rise_capacitance : 7.8031;
      fall_capacitance : 7.82828;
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
          index_1 ("344.44, 2755.52, 11022.1");
          index_2 ("0.5, 3, 16");
          values ( \
            "10689.1, 11692.3, 14771.3", \
            "12298.6, 13312.3, 16395.9", \
            "17922.5, 18942.7, 22017.3" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("344.44, 2755.52, 11022.1");
          index_2 ("0.5, 3, 16");
          values ( \
            "1929.89, 2373.77, 5674.08", \
            "1904.92, 2356.25, 5667.31", \
            "1916.83, 2398.76, 5685.02" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("344.44, 2755.52, 11022.1");
          index_2 ("0.5, 3, 16");
          values ( \
            "57927.8, 60546.2, 65437.6", \
            "57053.5, 59676.5, 64562.2", \
            "55186.8, 57811.5, 62710" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("344.44, 2755.52, 11022.1");
          index_2 ("0.5, 3, 16");
          values ( \
            "5720.32, 6156.48, 6890.77", \
            "5731.04, 6170.07, 6897.45", \
            "5753.18, 6171.83, 6907.6" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("344.44, 2755.52, 11022.1");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.0215192, 0.025703, 0.0347323", \
            "0.0249357, 0.0436775, 0.041777", \
            "-0.0215271, -0.00903197, -0.00509293" \
          );
        }
        fall_power (energy_template) {
          index_1 ("344.44, 2755.52, 11022.1");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.68067, 1.68356, 1.69367", \
            "1.67341, 1.67911, 1.68713", \
            "1.67179, 1.67661, 1.68459" \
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
            "1.1106e+06, 1.16144e+06, 1.27396e+06", \
            "1.0815e+06, 1.1324e+06, 1.24502e+06", \
            "1.04487e+06, 1.09572e+06, 1.20852e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "121604, 142734, 173519", \
            "121863, 142914, 173657", \
            "122176, 142951, 173836" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "42106.6, 44213.8, 48837.2", \
            "84138.4, 86324.9, 90941", \
            "225905, 228890, 234152" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "5553.49, 6061.65, 6740.18", \
            "5555.7, 6060.44, 7180.05", \
            "8903.46, 7379.4, 7138.55" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.792517, 0.767427, 0.726369", \
            "0.771915, 0.747261, 0.704228", \
            "0.752149, 0.729544, 0.701544" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.43769, 1.49147, 1.50046", \
            "1.42327, 1.464, 1.4949", \
            "1.50056, 1.50846, 1.50211" \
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
            "1.12992e+06, 1.18081e+06, 1.29304e+06", \
            "1.15716e+06, 1.20806e+06, 1.32058e+06", \
            "1.29505e+06, 1.34601e+06, 1.45854e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "121644, 142576, 173468", \
            "121815, 142818, 173595", \
            "121822, 143085, 173856" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "37966.3, 40405.3, 44884.3", \
            "64406.6, 66837.3, 71313.4", \
            "129638, 131638, 136301" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "5110.11, 5422.67, 5977.04", \
            "5189.07, 5447.96, 6023.31", \
            "5328.25, 5591.54, 6742.93" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.210743, 0.185179, 0.145886", \
            "0.18913, 0.162732, 0.120813", \
            "0.170832, 0.146535, 0.106047" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25342, 1.25782, 1.26883", \
            "1.2346, 1.23448, 1.24394", \
            "1.27014, 1.24445, 1.25403" \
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
      capacitance : 2.32162;
      rise_capacitance : 2.31962;
      fall_capacitance : 2.32162;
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
          index_1 ("270.268, 2162.14, 8648.57");
          index_2 ("0.5, 3, 16");
          values ( \
            "736.172, 1291.54, 4140.15", \
            "1973.56, 2526.43, 5377.61", \
            "5681.21, 6733, 9650.31" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.268, 2162.14, 8648.57");
          index_2 ("0.5, 3, 16");
          values ( \
            "639.274, 1408.09, 5405.36", \
            "670.656, 1408.2, 5405.4", \
            "1927.54, 2158.01, 5405.42" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.268, 2162.14, 8648.57");
          index_2 ("0.5, 3, 16");
          values ( \
            "285.221, 366.366, 786.038", \
            "1602.47, 1746.18, 2175.75", \
            "5276.37, 5844.9, 6893.69" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.268, 2162.14, 8648.57");
          index_2 ("0.5, 3, 16");
          values ( \
            "88.6226, 193.668, 743.21", \
            "243.847, 281.302, 743.32", \
            "994.562, 1077.52, 1200.46" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("270.268, 2162.14, 8648.57");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.523399, 0.528229, 0.273928", \
            "0.511813, 0.516617, 0.523951", \
            "0.505268, 0.510022, 0.516316" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.268, 2162.14, 8648.57");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0555464, -0.0524468, -0.0508171", \
            "-0.0697252, -0.0635661, -0.0551244", \
            "-0.0784954, -0.0731987, -0.0635382" \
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
      /* rise_capacitance with A1&!S, fall_capacitance with !A1&!S */
      capacitance : 5.58933;
      rise_capacitance : 5.58928;
      fall_capacitance : 5.58933;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.75536;
      rise_capacitance : 5.75522;
      fall_capacitance : 5.75536;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.14916;
      rise_capacitance : 5.14916;
      fall_capacitance : 5.14792;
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
            "1986.17, 2544.41, 5399.02", \
            "3230.34, 3786.93, 6640.44", \
            "7687.83, 8244.36, 11097" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.041, 1416.01, 5413.31", \
            "648.647, 1415.94, 5413.19", \
            "651.697, 1417.66, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2638.02, 2778.45, 3250.14", \
            "3936.65, 4076.97, 4547.93", \
            "8521.79, 8662.64, 9134.58" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "277.965, 366.001, 860.842", \
            "277.789, 366.756, 860.747", \
            "278.967, 369.711, 862.654" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.175822, 0.181865, 0.190355", \
            "0.156783, 0.162781, 0.170601", \
            "0.14143, 0.146799, 0.154499" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.42079, 1.42926, 1.43675", \
            "1.40654, 1.41422, 1.42125", \
            "1.39535, 1.4023, 1.41101" \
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
            "2009.14, 2566.19, 5421.04", \
            "3240.49, 3797.68, 6650.62", \
            "7695.41, 8252.12, 11104" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.032, 1416.24, 5413.3", \
            "647.401, 1416.33, 5413.32", \
            "650.59, 1416.95, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2532.42, 2673.27, 3144.77", \
            "3895.9, 4036.74, 4506.72", \
            "8504.02, 8644.91, 9116.49" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "274.986, 366.485, 860.673", \
            "275.888, 368.409, 860.254", \
            "277.706, 368.533, 863.324" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.311751, 0.317877, 0.326197", \
            "0.295106, 0.30121, 0.30864", \
            "0.279711, 0.284948, 0.292768" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.28532, 1.29347, 1.30074", \
            "1.26944, 1.27574, 1.28357", \
            "1.25724, 1.26386, 1.27311" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2322.12, 2879.13, 5732.95", \
            "3709.85, 4266.44, 7121.17", \
            "8040.55, 8596.87, 11450.6" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.027, 1415.87, 5413.3", \
            "648.61, 1416.01, 5413.19", \
            "652.606, 1417.54, 5413.16" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "4339.53, 4480.38, 4951.88", \
            "5567.49, 5708.95, 6180.05", \
            "9856.82, 9997.58, 10469.4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "275.621, 366.657, 860.535", \
            "276.594, 368.448, 860.601", \
            "277.542, 366.929, 864.085" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.314612, 0.319963, 0.328115", \
            "0.290584, 0.296623, 0.30556", \
            "0.270075, 0.27599, 0.284071" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.25961, 2.26773, 2.27506", \
            "2.24099, 2.24744, 2.25587", \
            "2.22806, 2.23611, 2.2437" \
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
