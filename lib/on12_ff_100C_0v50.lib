/* on12_ff_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_ff_100C_0v50) {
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
  operating_conditions (ff_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : ff_100C_0v50;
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
    cell_leakage_power : 107.02;
    leakage_power () {
      when : "!A";
      value : 14.9708;
    }
    leakage_power () {
      when : "A";
      value : 199.069;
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
      capacitance : 2.77004;
      rise_capacitance : 2.77004;
      fall_capacitance : 2.76734;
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
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.15361, 3.70573, 11.5058", \
            "5.06911, 6.59375, 14.4268", \
            "11.5251, 15.6245, 24.5687" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.7558, 3.86114, 14.8124", \
            "2.08392, 3.86982, 14.8123", \
            "7.53202, 8.48714, 15.2202" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.23546, 1.86275, 5.03033", \
            "4.35311, 5.12236, 8.32267", \
            "11.573, 14.2781, 19.6696" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.665058, 1.43639, 5.44983", \
            "1.17079, 1.60949, 5.45095", \
            "4.54353, 5.14587, 6.69506" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.592228, 0.605927, 0.609997", \
            "0.568867, 0.578407, 0.59639", \
            "0.584965, 0.58214, 0.582579" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0611725, -0.0544069, -0.0437114", \
            "-0.100015, -0.0840002, -0.0583939", \
            "-0.0965485, -0.0943665, -0.0773399" \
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
