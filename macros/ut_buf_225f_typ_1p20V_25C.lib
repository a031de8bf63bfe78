/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_typ_1p20V_25C) {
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
  voltage_map (VBN, 0);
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
    cell_leakage_power : 482.4498;
    leakage_power () { when : "!A"; value : 611.7624; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 353.1372; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004919;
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
            "0.1205, 0.1398, 0.1659, 0.2127, 0.2578, 0.3471, 0.4804", \
            "0.1559, 0.1751, 0.2012, 0.2480, 0.2931, 0.3824, 0.5158", \
            "0.1910, 0.2102, 0.2362, 0.2829, 0.3280, 0.4174, 0.5508", \
            "0.2557, 0.2758, 0.3021, 0.3486, 0.3936, 0.4828, 0.6162", \
            "0.3509, 0.3749, 0.4043, 0.4522, 0.4969, 0.5854, 0.7181", \
            "0.4808, 0.5106, 0.5462, 0.5991, 0.6448, 0.7328, 0.8645", \
            "0.6548, 0.6908, 0.7358, 0.7995, 0.8501, 0.9395, 1.0698" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1449, 0.1648, 0.1904, 0.2324, 0.2706, 0.3434, 0.4505", \
            "0.1785, 0.1983, 0.2238, 0.2659, 0.3040, 0.3769, 0.4840", \
            "0.2119, 0.2317, 0.2572, 0.2993, 0.3375, 0.4104, 0.5175", \
            "0.2761, 0.2960, 0.3216, 0.3637, 0.4019, 0.4748, 0.5819", \
            "0.3717, 0.3950, 0.4233, 0.4675, 0.5063, 0.5792, 0.6857", \
            "0.4978, 0.5258, 0.5595, 0.6088, 0.6498, 0.7241, 0.8307", \
            "0.6580, 0.6917, 0.7331, 0.7918, 0.8378, 0.9164, 1.0238" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0450, 0.0615, 0.0905, 0.1513, 0.2143, 0.3423, 0.5356", \
            "0.0450, 0.0616, 0.0906, 0.1514, 0.2143, 0.3423, 0.5356", \
            "0.0453, 0.0619, 0.0907, 0.1514, 0.2143, 0.3423, 0.5356", \
            "0.0520, 0.0667, 0.0933, 0.1524, 0.2147, 0.3424, 0.5356", \
            "0.0708, 0.0848, 0.1077, 0.1606, 0.2196, 0.3442, 0.5361", \
            "0.1011, 0.1162, 0.1372, 0.1828, 0.2350, 0.3528, 0.5403", \
            "0.1469, 0.1646, 0.1875, 0.2280, 0.2718, 0.3756, 0.5534" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0505, 0.0650, 0.0875, 0.1318, 0.1772, 0.2699, 0.4117", \
            "0.0507, 0.0650, 0.0875, 0.1319, 0.1772, 0.2699, 0.4117", \
            "0.0508, 0.0652, 0.0875, 0.1320, 0.1772, 0.2699, 0.4117", \
            "0.0552, 0.0680, 0.0894, 0.1329, 0.1778, 0.2701, 0.4117", \
            "0.0739, 0.0858, 0.1044, 0.1435, 0.1853, 0.2740, 0.4133", \
            "0.1049, 0.1170, 0.1344, 0.1689, 0.2064, 0.2886, 0.4224", \
            "0.1513, 0.1646, 0.1836, 0.2155, 0.2481, 0.3201, 0.4433" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.033312, 0.034089, 0.035014, 0.035981, 0.036415, 0.036822, 0.037068", \
            "0.033029, 0.033699, 0.034513, 0.035426, 0.035932, 0.036416, 0.036732", \
            "0.032870, 0.033368, 0.034049, 0.034913, 0.035423, 0.035986, 0.036384", \
            "0.033217, 0.033324, 0.033727, 0.034404, 0.034879, 0.035477, 0.035964", \
            "0.035204, 0.034543, 0.034481, 0.034774, 0.035105, 0.035634, 0.036132", \
            "0.040243, 0.037969, 0.037090, 0.036742, 0.036793, 0.037070, 0.037428", \
            "0.051476, 0.046900, 0.044158, 0.042553, 0.042131, 0.041969, 0.042036" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.038054, 0.038693, 0.039674, 0.040643, 0.041142, 0.041580, 0.041798", \
            "0.037703, 0.038322, 0.039215, 0.040201, 0.040691, 0.041150, 0.041469", \
            "0.037557, 0.038006, 0.038786, 0.039748, 0.040283, 0.040838, 0.041224", \
            "0.038099, 0.038091, 0.038567, 0.039386, 0.039927, 0.040558, 0.041035", \
            "0.040366, 0.039378, 0.039274, 0.039691, 0.040117, 0.040721, 0.041246", \
            "0.046067, 0.043176, 0.042006, 0.041674, 0.041776, 0.042151, 0.042593", \
            "0.058104, 0.052292, 0.049000, 0.047247, 0.046775, 0.046564, 0.046677" );
        }
      }
    }
  }
}
