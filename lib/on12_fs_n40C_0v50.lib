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
    cell_leakage_power : 0.000814452;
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
      value : 0.00105124;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00057593;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00057593;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00105124;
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
      /* rise_capacitance with A1&!S, fall_capacitance with A1&!S */
      capacitance : 6.27438;
      rise_capacitance : 6.27438;
      fall_capacitance : 6.27404;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with A0&S */
      capacitance : 6.4394;
      rise_capacitance : 6.43876;
      fall_capacitance : 6.4394;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.48932;
      rise_capacitance : 5.48932;
      fall_capacitance : 5.48684;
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
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2734.53, 3291.85, 6146.43", \
            "3948.36, 4504.53, 7357.09", \
            "8415.62, 8971.13, 11823.3" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.275, 1416.18, 5413.28", \
            "648.693, 1416.36, 5413.29", \
            "648.971, 1417.91, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2689.37, 2829.32, 3300.71", \
            "3984.25, 4123.98, 4595.37", \
            "8603.29, 8743.89, 9216.24" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "276.004, 365.088, 860.187", \
            "278.445, 366.785, 860.543", \
            "275.909, 369.245, 863.745" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.0216241, 0.0267951, 0.0354551", \
            "0.00386898, 0.00964148, 0.0175665", \
            "-0.0073345, -0.00167601, 0.00534399" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.56978, 1.5782, 1.58583", \
            "1.55582, 1.56329, 1.57039", \
            "1.54305, 1.55, 1.55885" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2768.87, 3324.31, 6179.82", \
            "3965.02, 4520.62, 7373.02", \
            "8428.56, 8985.46, 11836.1" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.148, 1416.21, 5413.24", \
            "648.303, 1416.37, 5413.28", \
            "648.941, 1416.68, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2566.99, 2707.38, 3178.79", \
            "3932.21, 4072.85, 4544.39", \
            "8580.97, 8721.12, 9192.84" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "275.776, 366.22, 860.256", \
            "275.699, 368.252, 860.935", \
            "278.793, 367.172, 862.858" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.167766, 0.172992, 0.181517", \
            "0.152384, 0.158155, 0.16555", \
            "0.140742, 0.147183, 0.153773" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.42546, 1.43386, 1.44118", \
            "1.40805, 1.41617, 1.42435", \
            "1.39629, 1.40301, 1.41181" \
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
            "3126.37, 3681.87, 6534.72", \
            "4514.7, 5070.15, 7923.43", \
            "8902.14, 9458.78, 12310.5" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.2, 1416.2, 5413.29", \
            "648.394, 1416.42, 5413.33", \
            "648.507, 1415.93, 5413.16" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "4545.78, 4686.48, 5158.09", \
            "5774.09, 5916.33, 6387.28", \
            "10063.4, 10204.3, 10675.7" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "275.963, 366.416, 860.098", \
            "275.366, 367.935, 860.355", \
            "277.577, 367.903, 861.324" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.231294, 0.236774, 0.244595", \
            "0.210821, 0.216879, 0.224425", \
            "0.191387, 0.19788, 0.204977" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.42563, 2.43344, 2.44172", \
            "2.40812, 2.4145, 2.42261", \
            "2.39569, 2.40366, 2.41158" \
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
