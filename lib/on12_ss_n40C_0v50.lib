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
    cell_leakage_power : 0.000106686;
    leakage_power () {
      when : "!A";
      value : 2.95987e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.000183772;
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
      capacitance : 1.66983;
      rise_capacitance : 1.66983;
      fall_capacitance : 1.66983;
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
          index_1 ("1041.87, 3125.6, 8334.92, 16669.8, 33339.7");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2463.7, 3017.53, 4432.36, 7565.71, 14607", \
            "3827.36, 4381.21, 5796.96, 8932.98, 15975.9", \
            "7251.3, 7801.25, 9216.35, 12353, 19397.4", \
            "12412.9, 13213.7, 14704.6, 17834.1, 24877.9", \
            "20942.9, 22472.9, 25185.2, 28812.2, 35845.2" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1041.87, 3125.6, 8334.92, 16669.8, 33339.7");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2309.56, 3144.48, 5297.15, 10079.2, 20837", \
            "2309.41, 3146.9, 5297.11, 10078.6, 20836.9", \
            "2590.07, 3274.42, 5298.71, 10078.2, 20836.5", \
            "4103.9, 4458.23, 5883.98, 10109, 20836.3", \
            "7974.34, 8312.33, 8908.15, 11602.5, 20918.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1041.87, 3125.6, 8334.92, 16669.8, 33339.7");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2063.54, 2465.46, 3486.9, 5751.43, 10837.3", \
            "3575.07, 3977.8, 5002.79, 7269.82, 12357.9", \
            "7371.64, 7771.81, 8798.18, 11067.5, 16159.5", \
            "13374.2, 13853.6, 14880.7, 17151, 22243.8", \
            "24357.2, 25308.6, 26963.1, 29335.7, 34425" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1041.87, 3125.6, 8334.92, 16669.8, 33339.7");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1630.93, 2223.16, 3742.66, 7123.94, 14729.3", \
            "1631.15, 2223.35, 3743.71, 7123.73, 14729", \
            "1721.31, 2250.07, 3744.43, 7123.42, 14728.6", \
            "2454.12, 2777.19, 3928.68, 7125.7, 14728.2", \
            "4884.37, 5019.35, 5444.79, 7656.68, 14731.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1041.87, 3125.6, 8334.92, 16669.8, 33339.7");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.419703, 0.420288, 0.420903, 0.421317, 0.421566", \
            "0.416842, 0.418137, 0.419352, 0.420251, 0.421005", \
            "0.413485, 0.41476, 0.41633, 0.41824, 0.419589", \
            "0.410758, 0.412243, 0.414432, 0.416137, 0.418126", \
            "0.408428, 0.409552, 0.412062, 0.414006, 0.415975" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1041.87, 3125.6, 8334.92, 16669.8, 33339.7");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.00459586, -0.00363454, -0.00260235, -0.00179554, -0.00136086", \
            "-0.00896777, -0.00727801, -0.0051764, -0.00331321, -0.00212588", \
            "-0.0136046, -0.0119224, -0.00921459, -0.00621604, -0.00385193", \
            "-0.0171612, -0.0152844, -0.0127771, -0.00939248, -0.0060791", \
            "-0.019483, -0.0185436, -0.0160061, -0.0128448, -0.00912994" \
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
