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
