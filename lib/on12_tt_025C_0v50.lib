/* on12_tt_025C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_tt_025C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.5;
  operating_conditions (tt_025C_0v50) {
    process : 1;
    temperature : 25;
    voltage : 0.5;
  }
  default_operating_conditions : tt_025C_0v50;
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
    cell_leakage_power : 0.0941847;
    leakage_power () {
      when : "!A";
      value : 0.0883825;
    }
    leakage_power () {
      when : "A";
      value : 0.099987;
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
      capacitance : 2.4539;
      rise_capacitance : 2.4539;
      fall_capacitance : 2.44936;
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
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "78.6711, 95.4543, 138.093, 231.915, 441.427", \
            "112.288, 128.953, 171.462, 265.158, 474.814", \
            "198.958, 215.447, 257.693, 351.12, 560.607", \
            "328.701, 352.288, 397.065, 490.208, 699.431", \
            "531.921, 576.625, 658.574, 769.582, 978.27" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "67.8328, 90.0964, 147.252, 274.36, 560.324", \
            "67.8686, 90.0423, 147.27, 274.36, 560.324", \
            "75.1224, 93.0913, 147.269, 274.38, 560.324", \
            "120.282, 128.733, 164.358, 275.166, 560.323", \
            "231.955, 241.87, 257.87, 321.518, 562.56" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "23.0104, 23.9464, 26.2867, 31.4629, 43.0335", \
            "55.8566, 58.4748, 63.3966, 70.0966, 81.653", \
            "119.412, 126.404, 139.055, 156.26, 176.929", \
            "198.925, 212.805, 237.947, 271.295, 311.653", \
            "321.793, 349.238, 398.506, 464.131, 542.486" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "4.43121, 5.23436, 7.81014, 14.2747, 29.3031", \
            "12.595, 13.3907, 14.5442, 17.3643, 29.6101", \
            "33.8264, 35.582, 37.7671, 40.643, 44.2578", \
            "68.5852, 70.7683, 74.7768, 79.22, 83.8929", \
            "136.38, 141.094, 147.524, 154.976, 162.915" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.519937, 0.523472, 0.529266, 0.536025, 0.542828", \
            "0.511345, 0.513864, 0.518539, 0.524608, 0.531995", \
            "0.504416, 0.506666, 0.51074, 0.515419, 0.522402", \
            "0.502166, 0.503591, 0.50723, 0.511189, 0.516232", \
            "0.504328, 0.504752, 0.505881, 0.508745, 0.512042" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0348356, -0.0328514, -0.0303638, -0.0285124, -0.0267758", \
            "-0.0443374, -0.0412978, -0.036558, -0.0322579, -0.0292473", \
            "-0.0535467, -0.0506241, -0.0454304, -0.039206, -0.0336414", \
            "-0.0580703, -0.0559486, -0.0518413, -0.0458226, -0.0390592", \
            "-0.0582354, -0.0573956, -0.0547525, -0.0506463, -0.0441843" \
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
