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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 57.9364;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 29.9639;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 44.1271;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 61.6445;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 51.7925;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 93.5655;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 43.4303;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 93.4715;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 45.4955;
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
      /* rise_capacitance with !A1&!S, fall_capacitance with !A1&!S */
      capacitance : 9.85108;
      rise_capacitance : 9.85108;
      fall_capacitance : 5.9094;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.00314;
      rise_capacitance : 8.60782;
      fall_capacitance : 9.00314;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.42649;
      rise_capacitance : 9.42649;
      fall_capacitance : 9.24603;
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
          index_1 ("4.39826, 35.1861, 140.744");
          index_2 ("0.5, 3, 16");
          values ( \
            "77.9879, 87.7136, 135.985", \
            "97.635, 107.368, 155.609", \
            "165.206, 174.958, 223.206" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.39826, 35.1861, 140.744");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.7281, 24.1664, 87.9451", \
            "12.7164, 24.128, 87.97", \
            "12.7165, 24.2012, 87.9969" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.39826, 35.1861, 140.744");
          index_2 ("0.5, 3, 16");
          values ( \
            "530.675, 558.886, 621.216", \
            "519.348, 547.506, 609.867", \
            "493.338, 521.565, 583.979" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.39826, 35.1861, 140.744");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.9149, 71.001, 84.8215", \
            "60.9677, 71.0077, 84.8013", \
            "61.0667, 71.0596, 84.8684" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("4.39826, 35.1861, 140.744");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0498329, -0.0315193, -0.00984917", \
            "-0.0417227, -0.0339497, -0.0106715", \
            "-0.0654119, -0.0508232, -0.0329895" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.39826, 35.1861, 140.744");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.88662, 2.85163, 2.78788", \
            "2.9453, 2.90788, 2.8444", \
            "3.10795, 3.07263, 3.00868" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8.53295, 68.2636, 273.054");
          index_2 ("0.5, 3, 16");
          values ( \
            "167.663, 181.754, 232.771", \
            "160.066, 174.018, 224.849", \
            "150.922, 165.509, 216.651" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8.53295, 68.2636, 273.054");
          index_2 ("0.5, 3, 16");
          values ( \
            "25.0319, 33.8516, 91.3678", \
            "25.2908, 34.0123, 91.3724", \
            "27.5777, 35.7522, 91.6675" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8.53295, 68.2636, 273.054");
          index_2 ("0.5, 3, 16");
          values ( \
            "421.729, 466.202, 588.072", \
            "434.212, 478.412, 596.817", \
            "544.366, 588.658, 706.65" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8.53295, 68.2636, 273.054");
          index_2 ("0.5, 3, 16");
          values ( \
            "94.1407, 120.495, 170.651", \
            "93.4871, 119.663, 169.782", \
            "93.0676, 119.052, 169.275" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("8.53295, 68.2636, 273.054");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.57753, 0.576923, 0.575519", \
            "0.565581, 0.563278, 0.561803", \
            "0.540194, 0.546696, 0.533588" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8.53295, 68.2636, 273.054");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.11564, 2.05781, 1.94581", \
            "2.11712, 2.0651, 1.95674", \
            "2.14253, 2.08755, 1.97564" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "176.29, 190.182, 241.019", \
            "207.519, 221.457, 272.285", \
            "321.832, 335.967, 386.805" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.84, 33.6221, 91.3172", \
            "24.9386, 33.7584, 91.3291", \
            "25.9051, 34.1434, 91.3564" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "377.829, 405.99, 510.838", \
            "426.59, 454.69, 516.835", \
            "581.435, 609.696, 671.976" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "59.8836, 69.9136, 167.475", \
            "60.4737, 70.5505, 84.3908", \
            "60.9693, 70.9305, 84.7618" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.141579, 0.139061, 0.141255", \
            "0.0744063, 0.0720945, 0.0739187", \
            "0.0480923, 0.0404025, 0.0443417" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.57687, 2.53942, 1.60465", \
            "2.80803, 2.77312, 2.71049", \
            "3.35294, 3.31673, 3.25694" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 14.4199;
    leakage_power () {
      when : "!A";
      value : 21.5127;
    }
    leakage_power () {
      when : "A";
      value : 7.3271;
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
      capacitance : 2.64226;
      rise_capacitance : 2.64226;
      fall_capacitance : 2.63356;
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
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.7164, 22.2585, 70.5294", \
            "30.4352, 39.6869, 87.7101", \
            "77.4345, 97.6829, 149.392" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "10.8261, 23.1994, 87.5524", \
            "12.5053, 23.2244, 87.5538", \
            "36.8022, 43.7181, 88.727" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.2745, 3.83643, 6.34793", \
            "12.7357, 16.609, 24.3277", \
            "21.3617, 35.2322, 63.3138" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.883481, 1.2917, 4.42345", \
            "6.80846, 7.51731, 9.02043", \
            "24.922, 28.2909, 32.52" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.527014, 0.542684, 0.564434", \
            "0.51534, 0.519997, 0.533693", \
            "0.56418, 0.554247, 0.540571" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0172123, -0.0103892, -0.00561338", \
            "-0.0362107, -0.0284556, -0.0146016", \
            "0.0022059, -0.00657663, -0.0136491" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 43.8833;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 51.59;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 37.4046;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 51.1155;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 36.6599;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 50.8455;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 36.9299;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 50.3535;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 36.1676;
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
      capacitance : 6.23633;
      rise_capacitance : 6.23252;
      fall_capacitance : 6.23633;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.40696;
      rise_capacitance : 6.40696;
      fall_capacitance : 6.40236;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.69978;
      rise_capacitance : 5.6971;
      fall_capacitance : 5.69978;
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
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "59.9375, 69.4025, 117.551", \
            "70.2258, 79.6733, 127.767", \
            "115.591, 125.131, 172.878" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.5203, 23.6, 87.7004", \
            "11.5811, 23.6167, 87.7024", \
            "14.5772, 24.6423, 87.7959" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "34.399, 37.0383, 42.8026", \
            "52.183, 54.8373, 60.5551", \
            "113.276, 116.518, 122.763" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.13875, 5.93327, 8.31273", \
            "5.15431, 5.963, 8.31232", \
            "6.86433, 7.17795, 8.70509" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.109159, 0.117981, 0.135359", \
            "0.0962933, 0.104577, 0.121301", \
            "0.154322, 0.156326, 0.1633" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.64964, 1.66221, 1.67828", \
            "1.62179, 1.63395, 1.64821", \
            "1.61578, 1.62162, 1.6358" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "61.954, 71.4268, 119.558", \
            "70.9748, 80.4197, 128.515", \
            "116.322, 125.852, 173.594" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.5298, 23.6067, 87.7004", \
            "11.5837, 23.6243, 87.7044", \
            "14.4902, 24.6439, 87.7916" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.5204, 36.1689, 41.9269", \
            "51.8969, 54.5161, 60.2659", \
            "113.126, 116.337, 122.613" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.14322, 5.94483, 8.30061", \
            "5.16009, 5.98781, 8.31446", \
            "6.88974, 7.28845, 8.71432" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.304776, 0.313767, 0.330555", \
            "0.295986, 0.30466, 0.320669", \
            "0.354653, 0.35744, 0.3635" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.45552, 1.46821, 1.48429", \
            "1.42456, 1.43493, 1.45079", \
            "1.41701, 1.42255, 1.4369" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "91.3252, 100.781, 148.908", \
            "108.343, 117.798, 165.918", \
            "169.89, 179.355, 227.452" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.5381, 23.6096, 87.7019", \
            "11.5382, 23.6125, 87.7017", \
            "11.5837, 23.6211, 87.7029" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.0147, 62.6614, 68.4106", \
            "77.4022, 80.0486, 85.7982", \
            "137.855, 140.518, 146.257" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.14222, 5.95363, 8.31834", \
            "5.11914, 5.97389, 8.3159", \
            "5.10535, 5.97301, 8.38987" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.32123, 1.33188, 1.33991", \
            "1.29421, 1.30309, 1.3206", \
            "1.32895, 1.33809, 1.35629" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.45538, 2.469, 2.4843", \
            "2.42687, 2.43964, 2.45443", \
            "2.45918, 2.47133, 2.48566" \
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
