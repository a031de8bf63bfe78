/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF) at VBN = +0.20 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = +0.20 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_225f_typ_1p20V_25C_vbnp0p20) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_voltage : 1.20;
  nom_temperature : 25;
  operating_conditions (tt_op) {
    process : 1;
    voltage : 1.20;
    temperature : 25;
  }
  default_operating_conditions : tt_op;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  voltage_map (VBN, 0.2);
  lu_table_template (ut_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.022500, 0.056250, 0.112500, 0.225000, 0.337500, 0.562500, 0.900000");
  }
  power_lut_template (ut_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.022500, 0.056250, 0.112500, 0.225000, 0.337500, 0.562500, 0.900000");
  }
  cell (ut_buf_225f) {
    area : 32.6592;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 596.5863;
    leakage_power () { when : "!A"; value : 639.3084; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 551.4708; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004931;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.900000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.1150, 0.1338, 0.1596, 0.2062, 0.2512, 0.3405, 0.4738", \
            "0.1493, 0.1680, 0.1937, 0.2403, 0.2854, 0.3747, 0.5081", \
            "0.1831, 0.2018, 0.2274, 0.2739, 0.3190, 0.4083, 0.5417", \
            "0.2430, 0.2629, 0.2889, 0.3352, 0.3800, 0.4692, 0.6026", \
            "0.3278, 0.3513, 0.3803, 0.4279, 0.4726, 0.5610, 0.6936", \
            "0.4394, 0.4681, 0.5030, 0.5551, 0.6006, 0.6884, 0.8201", \
            "0.5813, 0.6160, 0.6591, 0.7215, 0.7713, 0.8603, 0.9906" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1410, 0.1601, 0.1845, 0.2243, 0.2602, 0.3286, 0.4287", \
            "0.1745, 0.1935, 0.2179, 0.2578, 0.2937, 0.3620, 0.4622", \
            "0.2081, 0.2270, 0.2514, 0.2912, 0.3272, 0.3956, 0.4957", \
            "0.2723, 0.2915, 0.3159, 0.3559, 0.3918, 0.4602, 0.5603", \
            "0.3681, 0.3906, 0.4179, 0.4601, 0.4968, 0.5653, 0.6648", \
            "0.4974, 0.5242, 0.5569, 0.6045, 0.6435, 0.7136, 0.8134", \
            "0.6697, 0.7015, 0.7413, 0.7984, 0.8429, 0.9177, 1.0189" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0434, 0.0603, 0.0890, 0.1502, 0.2135, 0.3416, 0.5350", \
            "0.0434, 0.0603, 0.0892, 0.1502, 0.2134, 0.3416, 0.5350", \
            "0.0438, 0.0606, 0.0893, 0.1503, 0.2135, 0.3416, 0.5350", \
            "0.0519, 0.0663, 0.0927, 0.1515, 0.2140, 0.3417, 0.5350", \
            "0.0694, 0.0835, 0.1066, 0.1600, 0.2190, 0.3437, 0.5356", \
            "0.0980, 0.1133, 0.1348, 0.1808, 0.2335, 0.3519, 0.5397", \
            "0.1417, 0.1588, 0.1827, 0.2234, 0.2682, 0.3729, 0.5519" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0493, 0.0625, 0.0836, 0.1248, 0.1668, 0.2530, 0.3851", \
            "0.0493, 0.0627, 0.0835, 0.1248, 0.1668, 0.2530, 0.3851", \
            "0.0493, 0.0629, 0.0836, 0.1249, 0.1669, 0.2530, 0.3851", \
            "0.0541, 0.0664, 0.0857, 0.1260, 0.1675, 0.2533, 0.3852", \
            "0.0727, 0.0843, 0.1016, 0.1373, 0.1757, 0.2576, 0.3870", \
            "0.1032, 0.1149, 0.1316, 0.1631, 0.1976, 0.2729, 0.3967", \
            "0.1487, 0.1605, 0.1786, 0.2088, 0.2398, 0.3048, 0.4180" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.033399, 0.034102, 0.035039, 0.036079, 0.036544, 0.036983, 0.037248", \
            "0.033142, 0.033730, 0.034517, 0.035552, 0.036065, 0.036590, 0.036936", \
            "0.033027, 0.033408, 0.034045, 0.034904, 0.035430, 0.036024, 0.036456", \
            "0.033821, 0.033593, 0.033924, 0.034549, 0.035015, 0.035622, 0.036120", \
            "0.036221, 0.035261, 0.035010, 0.035186, 0.035460, 0.035954, 0.036456", \
            "0.042183, 0.039660, 0.038351, 0.037764, 0.037697, 0.037872, 0.038172", \
            "0.055543, 0.049900, 0.046978, 0.045044, 0.044378, 0.044046, 0.043992" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.038606, 0.039050, 0.039938, 0.040935, 0.041297, 0.041748, 0.041957", \
            "0.038258, 0.038670, 0.039469, 0.040397, 0.040861, 0.041307, 0.041616", \
            "0.038166, 0.038403, 0.039087, 0.039984, 0.040493, 0.041028, 0.041402", \
            "0.039003, 0.038728, 0.039060, 0.039775, 0.040272, 0.040863, 0.041316", \
            "0.042054, 0.040562, 0.040193, 0.040425, 0.040771, 0.041299, 0.041775", \
            "0.049194, 0.045474, 0.043785, 0.043121, 0.043081, 0.043314, 0.043662", \
            "0.063636, 0.056807, 0.052531, 0.050117, 0.049392, 0.048928, 0.048870" );
        }
      }
    }
  }
}
