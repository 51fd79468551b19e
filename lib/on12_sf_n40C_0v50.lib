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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 0.0118969;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.00251448;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00470024;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.068604;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00365094;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00367848;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00469763;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00367848;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00365073;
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
      capacitance : 8.92735;
      rise_capacitance : 8.92735;
      fall_capacitance : 5.80814;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 9.59577;
      rise_capacitance : 7.15268;
      fall_capacitance : 9.59577;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 8.49674;
      rise_capacitance : 8.49674;
      fall_capacitance : 8.26666;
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
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "921987, 940491, 1.03546e+06", \
            "5.07793e+06, 5.10386e+06, 5.20167e+06", \
            "1.51877e+07, 1.526e+07, 1.54217e+07" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "23777.1, 50001.5, 188376", \
            "53189.2, 69325.3, 194028", \
            "162154, 187353, 271990" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.4948e+08, 3.50735e+08, 3.56566e+08", \
            "3.50611e+08, 3.51869e+08, 3.57691e+08", \
            "3.56272e+08, 3.57567e+08, 3.63408e+08" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.3533e+07, 2.36466e+07, 2.56796e+07", \
            "2.35326e+07, 2.3649e+07, 2.56766e+07", \
            "2.3571e+07, 2.36865e+07, 2.56951e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0545614, -0.0688409, -0.0455507", \
            "0.0373499, 0.0401346, 0.040078", \
            "0.644096, 0.635955, 0.624178" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "287.43, 287.114, 285.668", \
            "295.277, 294.966, 293.512", \
            "320.824, 320.517, 319.084" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "56091.2, 74528.8, 169685", \
            "49514.2, 67901.5, 162967", \
            "-14973.6, 3419.16, 98538" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "23415.8, 49921.8, 188544", \
            "23721.2, 50029.8, 188558", \
            "25875.9, 51184.7, 189101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44451e+06, 1.59324e+06, 1.90883e+06", \
            "1.40405e+06, 1.55133e+06, 1.86856e+06", \
            "1.85837e+06, 2.00579e+06, 2.32344e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "376116, 428786, 495506", \
            "371884, 424368, 491410", \
            "372830, 425373, 492403" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.354809, 0.359364, 0.366864", \
            "0.344157, 0.347173, 0.353953", \
            "0.338841, 0.341347, 0.350631" \
          );
        }
        fall_power (energy_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.80367, 1.75409, 1.66732", \
            "1.80821, 1.75933, 1.68804", \
            "1.86607, 1.81705, 1.74581" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "825983, 844471, 939448", \
            "4.58417e+06, 4.6059e+06, 4.70164e+06", \
            "1.61154e+07, 1.61535e+07, 1.62637e+07" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "23833, 50137, 188416", \
            "39833.7, 59616.8, 191115", \
            "83214.6, 99634.8, 209266" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.50816e+08, 3.52072e+08, 3.57907e+08", \
            "3.56901e+08, 3.58171e+08, 3.63998e+08", \
            "3.79108e+08, 3.80357e+08, 3.86203e+08" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.3583e+07, 2.36955e+07, 2.57246e+07", \
            "2.35404e+07, 2.36531e+07, 2.56853e+07", \
            "2.35567e+07, 2.36769e+07, 2.56982e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.709512, 0.710134, 0.718527", \
            "0.785707, 0.786045, 0.787832", \
            "1.09364, 1.09233, 1.08817" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "287.736, 287.42, 285.973", \
            "293.448, 293.136, 291.69", \
            "312.747, 312.429, 310.988" \
          );
        }
      }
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
      capacitance : 2.448;
      rise_capacitance : 2.448;
      fall_capacitance : 2.4473;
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
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "23720.7, 42193, 137432", \
            "69988.2, 88314.7, 183422", \
            "221646, 248262, 342922" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22781, 49479, 188306", \
            "23351.5, 49466.3, 188306", \
            "52975.9, 63556.7, 188301" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1808.41, 2408.61, 3535.46", \
            "117.938, 4966.85, 13714.1", \
            "-36778.1, -17472, 17270.4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1061.63, 1169.13, 1295.1", \
            "8824.69, 9328.79, 9910.24", \
            "35769, 37542.8, 39212.8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.473155, 0.477643, 0.485373", \
            "0.465674, 0.468441, 0.474086", \
            "0.472519, 0.470651, 0.470274" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0300722, -0.028793, -0.0279971", \
            "-0.0363945, -0.0333705, -0.029775", \
            "-0.0345884, -0.0346951, -0.0324018" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 0.00545962;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0072789;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00364292;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.00727545;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00364292;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00727545;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00364292;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00727545;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00364292;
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
      capacitance : 5.72837;
      rise_capacitance : 5.72837;
      fall_capacitance : 5.71652;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.89422;
      rise_capacitance : 5.89422;
      fall_capacitance : 5.89162;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.37242;
      rise_capacitance : 5.37208;
      fall_capacitance : 5.37242;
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
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "35210.3, 53652.5, 148842", \
            "39399, 57791.5, 152849", \
            "21156.2, 39513, 134536" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "22923.8, 49525.9, 188306", \
            "23189, 49685.5, 188304", \
            "23659.9, 50040.6, 188457" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "41674.8, 44346.4, 49411.4", \
            "87241.1, 89910.3, 94983.3", \
            "245682, 249020, 254673" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "6454.35, 7032.16, 7907.99", \
            "6482.15, 7054.79, 7910.44", \
            "8706.96, 8640.61, 8514.85" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.110217, 0.115264, 0.123519", \
            "0.0984774, 0.103026, 0.110655", \
            "0.0889512, 0.0936452, 0.100679" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.48252, 1.4865, 1.48817", \
            "1.45981, 1.46324, 1.46664", \
            "1.45092, 1.45356, 1.45773" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "37687.5, 56123.8, 151304", \
            "40020.9, 58408, 153454", \
            "21253.2, 39631.9, 134604" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22927.2, 49527, 188306", \
            "23191.9, 49684.6, 188302", \
            "23654.1, 50027.3, 188467" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "41652.7, 44321.7, 49386.2", \
            "87134.3, 89805.5, 94879.4", \
            "245582, 248924, 254587" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "6454.62, 7031.56, 7907.78", \
            "6481.3, 7054.07, 7910.19", \
            "8725.83, 8655.46, 8523.95" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.271362, 0.276323, 0.284473", \
            "0.260274, 0.264948, 0.272377", \
            "0.251412, 0.256159, 0.262948" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.32225, 1.32587, 1.3275", \
            "1.29646, 1.2995, 1.30285", \
            "1.28789, 1.29038, 1.29456" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "98068.2, 116499, 211669", \
            "143937, 162351, 257508", \
            "304048, 322500, 417603" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22928.3, 49527.3, 188306", \
            "22941.6, 49523.1, 188306", \
            "23088.3, 49504.8, 188312" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "75694.8, 78362.8, 83428.2", \
            "121743, 124410, 129475", \
            "280792, 283458, 288522" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "6456.14, 7036.73, 7909.14", \
            "6458.65, 7036.42, 7910.82", \
            "6459.24, 7037.54, 7909.77" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.22232, 1.22727, 1.23552", \
            "1.20638, 1.21148, 1.21952", \
            "1.20411, 1.20867, 1.21705" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.22792, 2.23156, 2.23305", \
            "2.21434, 2.21796, 2.21944", \
            "2.21355, 2.21735, 2.21863" \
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
