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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 813.334;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 215.075;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 225.966;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 218.577;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 923.64;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 2010.85;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 225.294;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 2010.57;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 676.71;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A0) {
      direction : input;
      /* rise_capacitance with !A1&!S, fall_capacitance with A1&!S */
      capacitance : 10.125;
      rise_capacitance : 10.125;
      fall_capacitance : 6.04333;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 11.5521;
      rise_capacitance : 8.05339;
      fall_capacitance : 11.5521;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.68023;
      rise_capacitance : 9.68023;
      fall_capacitance : 9.55926;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "32.3938, 36.6623, 47.2033", \
            "36.1632, 40.4312, 50.9709", \
            "48.7596, 53.0271, 63.5703" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "7.52826, 9.35869, 17.3527", \
            "7.53238, 9.35894, 17.3571", \
            "7.53884, 9.35854, 17.3679" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "56.4482, 59.893, 67.3528", \
            "54.3374, 57.7885, 65.2545", \
            "48.6657, 52.155, 59.6723" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.51731, 7.49323, 10.2479", \
            "6.5247, 7.50712, 10.2601", \
            "6.62086, 7.59298, 10.3231" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.030882, -0.0201973, 0.0124958", \
            "-0.0352079, -0.0239041, 0.00838118", \
            "-0.0765694, -0.0657177, -0.0334962" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.92508, 1.91591, 1.91085", \
            "1.95416, 1.94477, 1.93963", \
            "2.0274, 2.01734, 2.01028" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "210.82, 224.039, 255.338", \
            "205.364, 218.578, 249.882", \
            "195.468, 208.712, 240.072" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "27.2669, 34.3413, 45.1149", \
            "27.2926, 34.3476, 45.1339", \
            "27.3658, 34.4502, 45.2187" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "113.783, 124.705, 149.809", \
            "120.866, 131.772, 156.845", \
            "150.51, 161.401, 186.471" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.7983, 26.2315, 33.4921", \
            "21.7972, 26.2349, 33.4812", \
            "21.8204, 26.2338, 33.4913" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.05883, 1.03169, 0.980372", \
            "1.04954, 1.0224, 0.971359", \
            "1.02444, 0.99742, 0.945952" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.17389, 2.12409, 2.03824", \
            "2.01304, 1.96077, 1.86646", \
            "1.99308, 1.94091, 1.84825" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "217.188, 230.6, 261.688", \
            "221.38, 234.603, 265.908", \
            "250.514, 263.757, 295.102" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "27.2059, 34.2859, 45.0487", \
            "27.2806, 34.3521, 45.1295", \
            "27.3538, 34.429, 45.2127" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "100.115, 111.644, 136.548", \
            "109.522, 120.428, 145.526", \
            "120.746, 131.652, 156.753" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.7713, 26.2234, 33.4394", \
            "21.7978, 26.2356, 33.4761", \
            "21.8109, 26.2142, 33.4395" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.43136, 0.405673, 0.353355", \
            "0.389699, 0.36252, 0.311633", \
            "0.353488, 0.326666, 0.275211" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44483, 1.38464, 1.25992", \
            "1.45217, 1.38777, 1.26778", \
            "1.47744, 1.41416, 1.29769" \
          );
        }
      }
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
      capacitance : 2.76872;
      rise_capacitance : 2.75773;
      fall_capacitance : 2.76872;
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
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.15301, 3.70499, 11.5056", \
            "5.06886, 6.59417, 14.4265", \
            "11.5276, 15.6277, 24.5693" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.7559, 3.85932, 14.8124", \
            "2.07676, 3.87307, 14.8125", \
            "7.53738, 8.49214, 15.219" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.23638, 1.86266, 5.03164", \
            "4.35874, 5.12486, 8.32596", \
            "11.5829, 14.291, 19.6749" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.662272, 1.43193, 5.4488", \
            "1.17165, 1.60029, 5.44962", \
            "4.52879, 5.12878, 6.67962" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.593591, 0.603616, 0.608598", \
            "0.56885, 0.578174, 0.596539", \
            "0.584987, 0.582032, 0.582843" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.058853, -0.0514076, -0.044286", \
            "-0.100572, -0.0838574, -0.0580151", \
            "-0.0962813, -0.0941533, -0.0773441" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 321.793;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 230.261;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 414.358;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 229.793;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 414.001;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 229.903;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 413.891;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 229.02;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 413.118;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A0) {
      direction : input;
      /* rise_capacitance with A1&!S, fall_capacitance with A1&!S */
      capacitance : 6.39549;
      rise_capacitance : 6.39226;
      fall_capacitance : 6.39549;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.55928;
      rise_capacitance : 6.55816;
      fall_capacitance : 6.55928;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.8999;
      rise_capacitance : 5.89143;
      fall_capacitance : 5.8999;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.4452, 14.0254, 21.8802", \
            "14.7187, 16.295, 24.1473", \
            "25.1859, 26.7584, 34.5943" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93599, 3.98144, 14.9029", \
            "1.94288, 3.98154, 14.9025", \
            "1.94236, 3.98992, 14.904" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.64746, 10.5248, 13.896", \
            "12.4817, 13.3587, 16.7269", \
            "23.279, 24.1511, 27.5222" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25704, 1.94846, 5.75183", \
            "1.26413, 1.95201, 5.75305", \
            "1.28396, 1.96883, 5.7551" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.112559, 0.125815, 0.146394", \
            "0.0915399, 0.104156, 0.124189", \
            "0.0843415, 0.0978469, 0.113286" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.65554, 1.67711, 1.70187", \
            "1.63624, 1.65714, 1.68057", \
            "1.64063, 1.65747, 1.67965" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.7469, 14.3273, 22.1811", \
            "14.8636, 16.4393, 24.2909", \
            "25.2811, 26.8527, 34.6899" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93877, 3.98158, 14.9029", \
            "1.93845, 3.98239, 14.9031", \
            "1.948, 3.9862, 14.904" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.18186, 10.0603, 13.4312", \
            "12.2784, 13.1561, 16.5238", \
            "23.2026, 24.0768, 27.4477" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25658, 1.94713, 5.7517", \
            "1.26522, 1.95206, 5.75312", \
            "1.28051, 1.9719, 5.75633" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.309266, 0.322656, 0.342727", \
            "0.290384, 0.303006, 0.323083", \
            "0.283373, 0.294943, 0.311852" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.46381, 1.48557, 1.5103", \
            "1.44186, 1.46265, 1.48588", \
            "1.44466, 1.46147, 1.48378" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.9376, 16.5162, 24.3709", \
            "18.1025, 19.6799, 27.5336", \
            "28.4927, 30.0714, 37.922" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93845, 3.98056, 14.9025", \
            "1.93983, 3.98299, 14.9028", \
            "1.9374, 3.98896, 14.9038" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.3737, 15.2526, 18.6221", \
            "17.2562, 18.1361, 21.5053", \
            "27.3506, 28.2302, 31.5996" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26495, 1.95503, 5.7531", \
            "1.27322, 1.96039, 5.75453", \
            "1.26975, 1.96132, 5.75436" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.41088, 1.42216, 1.44165", \
            "0.262586, 0.276109, 0.296795", \
            "0.242064, 0.257429, 0.278817" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.57479, 2.59842, 2.61669", \
            "2.53479, 2.55526, 2.5781", \
            "2.53538, 2.55632, 2.57923" \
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
