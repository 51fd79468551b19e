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
    cell_leakage_power : 0.00182146;
    leakage_power () {
      when : "!A";
      value : 0.00363772;
    }
    leakage_power () {
      when : "A";
      value : 5.20415e-06;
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
      capacitance : 2.44812;
      rise_capacitance : 2.44739;
      fall_capacitance : 2.44812;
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
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "23697.7, 42165.8, 137397", \
            "69996.3, 88321.3, 183433", \
            "221700, 248271, 342947" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "22778.7, 49476.8, 188306", \
            "23405.2, 49475.9, 188304", \
            "52867.7, 63479.2, 188295" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1793.52, 2396.01, 3518.88", \
            "-37.1262, 4835.73, 13603.8", \
            "-37012.9, -17629.1, 17026.8" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1080.38, 1187.77, 1308.18", \
            "8914.44, 9464.35, 9993.98", \
            "35857.4, 37797.6, 39370.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.473034, 0.477586, 0.220562", \
            "0.465883, 0.468389, 0.472665", \
            "0.473053, 0.471604, 0.470803" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0302494, -0.0288541, -0.0280174", \
            "-0.0364809, -0.0339276, -0.0304107", \
            "-0.0348413, -0.0343041, -0.0328544" \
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
