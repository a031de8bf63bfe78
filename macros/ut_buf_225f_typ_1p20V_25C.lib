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
    cell_leakage_power : 482.4396;
    leakage_power () { when : "!A"; value : 611.7516; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 353.1276; related_pg_pin : VDD; }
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
            "0.1213, 0.1407, 0.1671, 0.2142, 0.2596, 0.3496, 0.4839", \
            "0.1566, 0.1760, 0.2023, 0.2494, 0.2949, 0.3849, 0.5192", \
            "0.1917, 0.2110, 0.2372, 0.2843, 0.3298, 0.4198, 0.5542", \
            "0.2564, 0.2767, 0.3031, 0.3500, 0.3953, 0.4852, 0.6196", \
            "0.3517, 0.3759, 0.4054, 0.4536, 0.4987, 0.5879, 0.7215", \
            "0.4818, 0.5117, 0.5474, 0.6006, 0.6467, 0.7353, 0.8680", \
            "0.6560, 0.6920, 0.7372, 0.8012, 0.8520, 0.9421, 1.0734" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1458, 0.1659, 0.1916, 0.2341, 0.2727, 0.3465, 0.4550", \
            "0.1794, 0.1993, 0.2250, 0.2675, 0.3061, 0.3800, 0.4884", \
            "0.2128, 0.2327, 0.2584, 0.3009, 0.3395, 0.4134, 0.5219", \
            "0.2769, 0.2970, 0.3227, 0.3653, 0.4039, 0.4778, 0.5863", \
            "0.3726, 0.3960, 0.4245, 0.4691, 0.5083, 0.5821, 0.6900", \
            "0.4988, 0.5269, 0.5608, 0.6105, 0.6519, 0.7270, 0.8350", \
            "0.6592, 0.6930, 0.7346, 0.7936, 0.8400, 0.9193, 1.0280" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0453, 0.0620, 0.0912, 0.1523, 0.2158, 0.3447, 0.5393", \
            "0.0453, 0.0621, 0.0912, 0.1524, 0.2158, 0.3447, 0.5393", \
            "0.0455, 0.0624, 0.0913, 0.1524, 0.2158, 0.3447, 0.5393", \
            "0.0521, 0.0670, 0.0939, 0.1534, 0.2162, 0.3448, 0.5393", \
            "0.0709, 0.0851, 0.1083, 0.1615, 0.2210, 0.3465, 0.5398", \
            "0.1011, 0.1164, 0.1377, 0.1836, 0.2364, 0.3550, 0.5440", \
            "0.1469, 0.1649, 0.1877, 0.2289, 0.2727, 0.3774, 0.5568" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0510, 0.0658, 0.0886, 0.1336, 0.1795, 0.2735, 0.4173", \
            "0.0512, 0.0658, 0.0886, 0.1336, 0.1796, 0.2735, 0.4172", \
            "0.0514, 0.0660, 0.0887, 0.1336, 0.1796, 0.2735, 0.4173", \
            "0.0558, 0.0687, 0.0904, 0.1346, 0.1800, 0.2738, 0.4174", \
            "0.0744, 0.0866, 0.1053, 0.1451, 0.1874, 0.2775, 0.4188", \
            "0.1053, 0.1177, 0.1353, 0.1704, 0.2085, 0.2921, 0.4278", \
            "0.1518, 0.1650, 0.1844, 0.2165, 0.2500, 0.3232, 0.4482" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.033316, 0.034099, 0.035033, 0.036011, 0.036449, 0.036858, 0.037104", \
            "0.033033, 0.033709, 0.034531, 0.035454, 0.035936, 0.036450, 0.036768", \
            "0.032878, 0.033379, 0.034067, 0.034939, 0.035454, 0.036020, 0.036420", \
            "0.033228, 0.033335, 0.033740, 0.034424, 0.034904, 0.035509, 0.036000", \
            "0.035234, 0.034554, 0.034490, 0.034787, 0.035125, 0.035660, 0.036168", \
            "0.040278, 0.037990, 0.037094, 0.036750, 0.036805, 0.037088, 0.037452", \
            "0.051509, 0.046924, 0.044148, 0.042556, 0.042128, 0.041971, 0.042048" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.038050, 0.038698, 0.039683, 0.040657, 0.041157, 0.041599, 0.041819", \
            "0.037701, 0.038328, 0.039225, 0.040215, 0.040694, 0.041170, 0.041490", \
            "0.037555, 0.038012, 0.038796, 0.039763, 0.040302, 0.040858, 0.041245", \
            "0.038094, 0.038095, 0.038575, 0.039399, 0.039942, 0.040575, 0.041054", \
            "0.040343, 0.039376, 0.039278, 0.039700, 0.040129, 0.040736, 0.041264", \
            "0.046004, 0.043155, 0.042001, 0.041677, 0.041781, 0.042163, 0.042608", \
            "0.057988, 0.052229, 0.048970, 0.047237, 0.046769, 0.046566, 0.046684" );
        }
      }
    }
  }
}
