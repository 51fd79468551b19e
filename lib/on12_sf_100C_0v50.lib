/* on12_sf_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_sf_100C_0v50) {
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
  operating_conditions (sf_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : sf_100C_0v50;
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
    cell_leakage_power : 77.819;
    leakage_power () {
      when : "!A";
      value : 58.164;
    }
    leakage_power () {
      when : "A";
      value : 97.474;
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
      capacitance : 1.88877;
      rise_capacitance : 1.8724;
      fall_capacitance : 1.88877;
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
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.34968, 7.97003, 26.4034", \
            "11.4243, 15.0449, 33.4557", \
            "25.7114, 36.0029, 58.1097" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.98969, 9.21882, 36.401", \
            "5.66175, 9.4957, 36.4006", \
            "18.758, 22.2713, 38.288" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.74089, 2.33185, 5.31494", \
            "7.51307, 9.53855, 13.4248", \
            "16.1837, 23.4537, 37.2592" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.626337, 1.40864, 5.51766", \
            "3.48367, 3.8289, 5.9045", \
            "12.8827, 14.6385, 16.3633" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.43179, 0.437693, 0.443648", \
            "0.42351, 0.424742, 0.431444", \
            "0.481453, 0.466199, 0.44204" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0012581, 0.00395458, 0.00805515", \
            "-0.0162849, -0.0106248, 0.000628163", \
            "0.0304603, 0.0170089, 0.00451825" \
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
