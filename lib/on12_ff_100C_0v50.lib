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
    cell_leakage_power : 1260.25;
    leakage_power () {
      when : "!A";
      value : 35.9569;
    }
    leakage_power () {
      when : "A";
      value : 2484.55;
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
      capacitance : 1.99881;
      rise_capacitance : 1.99881;
      fall_capacitance : 1.99804;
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
          index_1 ("0.501639, 4.01311, 16.0524");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.679221, 1.10027, 3.26686", \
            "2.11831, 2.95116, 5.16494", \
            "2.7386, 5.73108, 11.3799" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.501639, 4.01311, 16.0524");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.484496, 1.12519, 4.48541", \
            "1.56602, 1.76382, 4.49018", \
            "5.64429, 6.59521, 7.53658" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.501639, 4.01311, 16.0524");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.39346, 2.49888, 8.05825", \
            "3.55224, 4.64885, 10.2516", \
            "9.99048, 12.1667, 17.9034" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.501639, 4.01311, 16.0524");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.0784, 2.52098, 10.0327", \
            "1.17865, 2.52238, 10.0329", \
            "3.65901, 4.16279, 10.0381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.501639, 4.01311, 16.0524");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.47539, 0.476939, 0.468084", \
            "0.46082, 0.460581, 0.455585", \
            "0.491692, 0.470845, 0.434408" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.501639, 4.01311, 16.0524");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0436626, -0.0291471, -0.0190899", \
            "-0.0749362, -0.0626593, -0.0371994", \
            "-0.046229, -0.0519368, -0.049946" \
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
