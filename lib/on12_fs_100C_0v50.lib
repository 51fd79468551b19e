/* on12_fs_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_fs_100C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.5;
  operating_conditions (fs_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : fs_100C_0v50;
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
    cell_leakage_power : 1375.35;
    leakage_power () {
      when : "!A";
      value : 1.28852;
    }
    leakage_power () {
      when : "A";
      value : 2749.42;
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
      capacitance : 1.94504;
      rise_capacitance : 1.94459;
      fall_capacitance : 1.94504;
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
          index_1 ("15.4636, 123.708, 494.834");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.2086, 4.30068, 9.72634", \
            "-47.5282, -29.5078, 9.52553", \
            "-269.102, -230.428, -122.819" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("15.4636, 123.708, 494.834");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.06989, 6.70708, 7.34543", \
            "33.5877, 42.8162, 54.0437", \
            "85.5926, 113.101, 172.167" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("15.4636, 123.708, 494.834");
          index_2 ("0.5, 3, 16");
          values ( \
            "35.1405, 64.9862, 218.78", \
            "111.781, 139.505, 289.806", \
            "375.592, 408.928, 550.813" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("15.4636, 123.708, 494.834");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.9341, 78.3, 309.269", \
            "35.945, 78.3405, 309.284", \
            "71.8048, 98.4965, 309.302" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("15.4636, 123.708, 494.834");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.456247, 0.428745, 0.314869", \
            "0.45337, 0.368577, 0.137569", \
            "0.696478, 0.50949, 0.00661145" \
          );
        }
        fall_power (energy_template) {
          index_1 ("15.4636, 123.708, 494.834");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0964152, -0.0687353, 0.0533805", \
            "-0.0238088, -0.0228568, 0.0524915", \
            "0.328576, 0.311688, 0.282251" \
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
