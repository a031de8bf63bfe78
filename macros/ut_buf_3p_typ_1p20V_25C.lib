/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_typ_1p20V_25C) {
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
    index_2 ("0.300000, 0.750000, 1.500000, 3.000000, 4.500000, 7.500000, 12.000000");
  }
  power_lut_template (ut_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.300000, 0.750000, 1.500000, 3.000000, 4.500000, 7.500000, 12.000000");
  }
  cell (ut_buf_3p) {
    area : 186.8832;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 5109.6600;
    leakage_power () { when : "!A"; value : 3781.3560; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6437.9640; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004923;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12.000000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.3177, 0.3449, 0.3799, 0.4394, 0.4956, 0.6060, 0.7706", \
            "0.3512, 0.3785, 0.4134, 0.4730, 0.5292, 0.6395, 0.8041", \
            "0.3846, 0.4119, 0.4468, 0.5064, 0.5626, 0.6729, 0.8375", \
            "0.4503, 0.4775, 0.5125, 0.5721, 0.6282, 0.7386, 0.9032", \
            "0.5620, 0.5894, 0.6244, 0.6841, 0.7402, 0.8506, 1.0151", \
            "0.7193, 0.7482, 0.7843, 0.8444, 0.9005, 1.0107, 1.1751", \
            "0.9262, 0.9580, 0.9965, 1.0583, 1.1145, 1.2243, 1.3882" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.3014, 0.3282, 0.3617, 0.4158, 0.4639, 0.5548, 0.6873", \
            "0.3367, 0.3635, 0.3971, 0.4511, 0.4993, 0.5902, 0.7226", \
            "0.3718, 0.3986, 0.4321, 0.4862, 0.5343, 0.6252, 0.7577", \
            "0.4393, 0.4662, 0.4997, 0.5537, 0.6019, 0.6928, 0.8252", \
            "0.5503, 0.5772, 0.6108, 0.6648, 0.7130, 0.8039, 0.9364", \
            "0.7112, 0.7386, 0.7727, 0.8272, 0.8755, 0.9664, 1.0988", \
            "0.9343, 0.9633, 0.9992, 1.0550, 1.1037, 1.1947, 1.3270" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0646, 0.0856, 0.1200, 0.1930, 0.2695, 0.4267, 0.6658", \
            "0.0646, 0.0855, 0.1199, 0.1930, 0.2695, 0.4268, 0.6658", \
            "0.0646, 0.0856, 0.1200, 0.1930, 0.2695, 0.4268, 0.6658", \
            "0.0647, 0.0856, 0.1202, 0.1930, 0.2695, 0.4267, 0.6658", \
            "0.0659, 0.0868, 0.1208, 0.1934, 0.2697, 0.4268, 0.6658", \
            "0.0730, 0.0932, 0.1258, 0.1962, 0.2710, 0.4273, 0.6661", \
            "0.0832, 0.1046, 0.1363, 0.2026, 0.2758, 0.4295, 0.6668" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0683, 0.0867, 0.1148, 0.1697, 0.2253, 0.3393, 0.5141", \
            "0.0683, 0.0867, 0.1148, 0.1697, 0.2253, 0.3393, 0.5141", \
            "0.0683, 0.0867, 0.1148, 0.1697, 0.2253, 0.3393, 0.5141", \
            "0.0683, 0.0867, 0.1149, 0.1697, 0.2253, 0.3393, 0.5141", \
            "0.0691, 0.0874, 0.1152, 0.1699, 0.2255, 0.3393, 0.5142", \
            "0.0734, 0.0916, 0.1184, 0.1719, 0.2269, 0.3400, 0.5144", \
            "0.0817, 0.1010, 0.1270, 0.1791, 0.2319, 0.3431, 0.5155" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.410290, 0.411792, 0.417768, 0.426192, 0.431424, 0.436848, 0.440640", \
            "0.409843, 0.411312, 0.417276, 0.425760, 0.430944, 0.436392, 0.440160", \
            "0.409429, 0.410904, 0.416844, 0.425592, 0.430488, 0.435948, 0.439800", \
            "0.409094, 0.410460, 0.416244, 0.424860, 0.429636, 0.435300, 0.439080", \
            "0.410963, 0.411048, 0.415704, 0.423336, 0.428460, 0.434352, 0.438600", \
            "0.419741, 0.418596, 0.418872, 0.428604, 0.432828, 0.438528, 0.443760", \
            "0.437320, 0.438396, 0.437604, 0.444216, 0.448632, 0.453012, 0.456600" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.383854, 0.384577, 0.392082, 0.401875, 0.407053, 0.412229, 0.415634", \
            "0.383377, 0.384095, 0.391586, 0.401378, 0.406559, 0.411740, 0.415151", \
            "0.383036, 0.383594, 0.391072, 0.400861, 0.406052, 0.411248, 0.414670", \
            "0.382579, 0.383035, 0.390244, 0.399924, 0.405156, 0.410462, 0.413989", \
            "0.383909, 0.383021, 0.389149, 0.398425, 0.403808, 0.409514, 0.413440", \
            "0.390923, 0.386719, 0.390607, 0.398443, 0.403627, 0.409678, 0.414119", \
            "0.407190, 0.397153, 0.397388, 0.402872, 0.407460, 0.413376, 0.418404" );
        }
      }
    }
  }
}
