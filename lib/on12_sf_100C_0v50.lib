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
      capacitance : 1.87924;
      rise_capacitance : 1.87924;
      fall_capacitance : 1.8765;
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
            "4.34694, 7.96972, 26.405", \
            "11.4353, 15.0502, 33.4603", \
            "25.72, 36.0071, 58.111" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.99218, 9.21916, 36.4007", \
            "5.65297, 9.49627, 36.4007", \
            "18.75, 22.2676, 38.2804" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.74077, 2.32659, 5.31469", \
            "7.51805, 9.55189, 13.4286", \
            "16.2006, 23.4453, 37.2612" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.626122, 1.40647, 5.51247", \
            "3.48246, 3.81213, 5.88105", \
            "12.879, 14.6349, 16.3575" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.429603, 0.438501, 0.156456", \
            "0.423302, 0.42502, 0.421411", \
            "0.481561, 0.466321, 0.442257" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.82004, 14.5603, 58.2412");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.00259935, 0.00418066, 0.00730017", \
            "-0.0167804, -0.0105912, 0.000650098", \
            "0.0303314, 0.0167881, 0.00459441" \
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
