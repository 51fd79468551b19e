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
