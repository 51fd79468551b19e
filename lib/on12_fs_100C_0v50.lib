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
      capacitance : 1.94492;
      rise_capacitance : 1.94492;
      fall_capacitance : 1.94481;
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
          index_1 ("15.4638, 123.71, 494.841");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.2256, 4.29314, 9.72864", \
            "-47.5735, -29.4651, 9.58637", \
            "-269.1, -230.373, -122.813" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("15.4638, 123.71, 494.841");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.11088, 6.7103, 7.33318", \
            "33.7461, 42.7011, 54.0083", \
            "85.5145, 112.979, 172.109" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("15.4638, 123.71, 494.841");
          index_2 ("0.5, 3, 16");
          values ( \
            "35.1123, 64.9833, 218.763", \
            "111.763, 139.529, 289.826", \
            "375.627, 408.923, 550.828" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("15.4638, 123.71, 494.841");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.9176, 78.2905, 309.272", \
            "35.9644, 78.3246, 309.272", \
            "71.9327, 98.3778, 309.268" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("15.4638, 123.71, 494.841");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.456186, 0.428776, 0.314363", \
            "0.453446, 0.368327, 0.141513", \
            "0.696362, 0.509983, 0.00327451" \
          );
        }
        fall_power (energy_template) {
          index_1 ("15.4638, 123.71, 494.841");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0964205, -0.068791, 0.0537019", \
            "-0.023859, -0.0228172, 0.0525134", \
            "0.328675, 0.311658, 0.282241" \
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
