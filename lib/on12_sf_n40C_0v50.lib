/* on12_sf_n40C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_sf_n40C_0v50) {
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
  operating_conditions (sf_n40C_0v50) {
    process : 1;
    temperature : -40;
    voltage : 0.5;
  }
  default_operating_conditions : sf_n40C_0v50;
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
    cell_leakage_power : 0.00660432;
    leakage_power () {
      when : "!A";
      value : 0.0131471;
    }
    leakage_power () {
      when : "A";
      value : 6.15825e-05;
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
      capacitance : 1.75197;
      rise_capacitance : 1.75197;
      fall_capacitance : 1.75188;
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
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "5118.33, 9390.49, 31454", \
            "16544.7, 20755.4, 42767.9", \
            "49441.4, 58784.9, 81933.9" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "5279.45, 12340.2, 49008.6", \
            "6370.68, 12409.4, 49008.1", \
            "19261.3, 21547.4, 49474.7" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "908.868, 1111.3, 1460.59", \
            "2873.09, 4523.01, 7314.98", \
            "111.328, 6649.23, 17745.7" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "368.219, 396.984, 428.953", \
            "3080.97, 3237.76, 3399.19", \
            "12325.7, 12927.7, 13392.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.38615, 0.390301, 0.389965", \
            "0.38063, 0.382455, 0.387193", \
            "0.393699, 0.390337, 0.386095" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.00755022, -0.00611127, -0.00530939", \
            "-0.0141053, -0.0109435, -0.00669132", \
            "-0.00958923, -0.0112549, -0.00937459" \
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
