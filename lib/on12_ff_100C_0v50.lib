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
      capacitance : 1.99822;
      rise_capacitance : 1.99822;
      fall_capacitance : 1.99751;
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
          index_1 ("0.501657, 4.01326, 16.053");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.676814, 1.10005, 3.26772", \
            "2.11725, 2.94474, 5.16361", \
            "2.73642, 5.7295, 11.3795" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.501657, 4.01326, 16.053");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.479282, 1.13219, 4.48499", \
            "1.57231, 1.76665, 4.49088", \
            "5.64753, 6.59578, 7.53701" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.501657, 4.01326, 16.053");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.39647, 2.50213, 8.06143", \
            "3.55087, 4.6486, 10.2501", \
            "9.99235, 12.1587, 17.9013" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.501657, 4.01326, 16.053");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.07843, 2.52252, 10.0331", \
            "1.18862, 2.52172, 10.0335", \
            "3.66889, 4.17203, 10.0424" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.501657, 4.01326, 16.053");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.475316, 0.475005, 0.467082", \
            "0.461103, 0.460532, 0.453309", \
            "0.491667, 0.470793, 0.433723" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.501657, 4.01326, 16.053");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0437554, -0.0329406, -0.0203111", \
            "-0.0747372, -0.0625923, -0.0372135", \
            "-0.0459639, -0.0520564, -0.0499912" \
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
