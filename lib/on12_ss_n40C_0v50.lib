/* on12_ss_n40C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_ss_n40C_0v50) {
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
  operating_conditions (ss_n40C_0v50) {
    process : 1;
    temperature : -40;
    voltage : 0.5;
  }
  default_operating_conditions : ss_n40C_0v50;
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
    cell_leakage_power : 0.000103487;
    leakage_power () {
      when : "!A";
      value : 2.40693e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.000182905;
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
      capacitance : 1.66988;
      rise_capacitance : 1.66988;
      fall_capacitance : 1.66972;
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
          index_1 ("1041.86, 3125.58, 8334.88, 16669.8, 33339.5");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2463.84, 3017.06, 4432.28, 7564.92, 14587.4", \
            "3826.83, 4381.18, 5798.34, 8933.98, 15974.4", \
            "7252.9, 7804.89, 9218.99, 12355.4, 19400.3", \
            "12413.9, 13214.8, 14703.8, 17835.9, 24880.4", \
            "20939.5, 22473.2, 25188.3, 28815, 35846" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1041.86, 3125.58, 8334.88, 16669.8, 33339.5");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2310.03, 3146.55, 5298.26, 10079.5, 20837.2", \
            "2309.61, 3146.06, 5297.85, 10079.2, 20837.1", \
            "2584.55, 3271.97, 5298.98, 10079, 20837", \
            "4093.95, 4454.12, 5877.38, 10114.3, 20836.8", \
            "7974.77, 8318.41, 8909.23, 11591.6, 20915.1" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1041.86, 3125.58, 8334.88, 16669.8, 33339.5");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2063.88, 2464.29, 3487.15, 5749.57, 10837.5", \
            "3575.46, 3976.22, 5002.93, 7269.64, 12358.2", \
            "7372.96, 7772.29, 8797.9, 11067.8, 16159.9", \
            "13382, 13856.8, 14885.3, 17152.4, 22247.1", \
            "24360.4, 25314.1, 26966.9, 29334.4, 34424.8" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1041.86, 3125.58, 8334.88, 16669.8, 33339.5");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1630.66, 2222.74, 3744.15, 7124.02, 14729.5", \
            "1632.08, 2221.59, 3743.88, 7124.22, 14729.2", \
            "1716.22, 2249.01, 3744.09, 7124.15, 14729.5", \
            "2457.04, 2771.07, 3916.52, 7124.84, 14729.4", \
            "4882.38, 5022.85, 5440.35, 7649.14, 14730.6" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1041.86, 3125.58, 8334.88, 16669.8, 33339.5");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.419729, 0.420189, 0.420823, 0.421063, 0.166592", \
            "0.417018, 0.418163, 0.419283, 0.420347, 0.342001", \
            "0.413396, 0.414741, 0.416651, 0.418401, 0.417969", \
            "0.410804, 0.412109, 0.414498, 0.416368, 0.418377", \
            "0.408364, 0.409564, 0.412288, 0.414498, 0.416221" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1041.86, 3125.58, 8334.88, 16669.8, 33339.5");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.00469711, -0.00366286, -0.00260698, -0.0017861, -0.00151093", \
            "-0.00877805, -0.00741834, -0.00516212, -0.0033526, -0.00219506", \
            "-0.0137972, -0.0119861, -0.00920966, -0.006228, -0.00385031", \
            "-0.0171474, -0.01536, -0.0127918, -0.00941201, -0.0060833", \
            "-0.0198315, -0.0183848, -0.015826, -0.012784, -0.00911242" \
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
