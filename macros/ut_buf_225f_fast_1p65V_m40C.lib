/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner ff165 (mos_ff, 1.65 V, -40 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_fast_1p65V_m40C) {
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
  nom_voltage : 1.65;
  nom_temperature : -40;
  operating_conditions (ff165_op) {
    process : 1;
    voltage : 1.65;
    temperature : -40;
  }
  default_operating_conditions : ff165_op;
  voltage_map (VDD, 1.65);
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
    cell_leakage_power : 3405.8797;
    leakage_power () { when : "!A"; value : 5299.0410; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1512.7183; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005188;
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
            "0.0622, 0.0718, 0.0851, 0.1083, 0.1302, 0.1731, 0.2369", \
            "0.0901, 0.0996, 0.1127, 0.1358, 0.1575, 0.2004, 0.2642", \
            "0.1119, 0.1218, 0.1353, 0.1585, 0.1801, 0.2228, 0.2866", \
            "0.1422, 0.1529, 0.1675, 0.1915, 0.2133, 0.2558, 0.3192", \
            "0.1837, 0.1955, 0.2117, 0.2377, 0.2602, 0.3027, 0.3658", \
            "0.2386, 0.2516, 0.2700, 0.2996, 0.3246, 0.3689, 0.4323", \
            "0.3092, 0.3237, 0.3444, 0.3788, 0.4080, 0.4577, 0.5242" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0702, 0.0796, 0.0926, 0.1142, 0.1338, 0.1713, 0.2262", \
            "0.0979, 0.1073, 0.1201, 0.1417, 0.1613, 0.1988, 0.2537", \
            "0.1210, 0.1306, 0.1437, 0.1654, 0.1850, 0.2224, 0.2773", \
            "0.1530, 0.1633, 0.1772, 0.2000, 0.2201, 0.2576, 0.3124", \
            "0.1970, 0.2081, 0.2232, 0.2478, 0.2688, 0.3070, 0.3617", \
            "0.2560, 0.2683, 0.2854, 0.3128, 0.3360, 0.3764, 0.4322", \
            "0.3339, 0.3477, 0.3671, 0.3992, 0.4254, 0.4712, 0.5311" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0238, 0.0331, 0.0472, 0.0766, 0.1073, 0.1702, 0.2659", \
            "0.0248, 0.0331, 0.0477, 0.0768, 0.1074, 0.1703, 0.2659", \
            "0.0293, 0.0373, 0.0506, 0.0784, 0.1083, 0.1706, 0.2660", \
            "0.0364, 0.0445, 0.0569, 0.0833, 0.1116, 0.1723, 0.2667", \
            "0.0482, 0.0557, 0.0684, 0.0930, 0.1192, 0.1767, 0.2690", \
            "0.0683, 0.0756, 0.0880, 0.1124, 0.1370, 0.1900, 0.2774", \
            "0.0994, 0.1063, 0.1204, 0.1457, 0.1687, 0.2189, 0.3003" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0260, 0.0333, 0.0454, 0.0686, 0.0927, 0.1419, 0.2176", \
            "0.0260, 0.0337, 0.0457, 0.0690, 0.0929, 0.1420, 0.2176", \
            "0.0308, 0.0372, 0.0485, 0.0706, 0.0939, 0.1424, 0.2178", \
            "0.0384, 0.0449, 0.0556, 0.0765, 0.0984, 0.1453, 0.2192", \
            "0.0506, 0.0567, 0.0668, 0.0868, 0.1073, 0.1515, 0.2230", \
            "0.0696, 0.0764, 0.0866, 0.1061, 0.1255, 0.1662, 0.2330", \
            "0.1015, 0.1089, 0.1190, 0.1381, 0.1583, 0.1963, 0.2595" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.073489, 0.069936, 0.070853, 0.072808, 0.073491, 0.073864, 0.074382", \
            "0.077129, 0.072345, 0.072031, 0.072565, 0.072996, 0.073605, 0.074184", \
            "0.086569, 0.080879, 0.076834, 0.075842, 0.075643, 0.075761, 0.076065", \
            "0.106347, 0.095422, 0.089110, 0.085034, 0.083356, 0.082381, 0.082038", \
            "0.146086, 0.128219, 0.115728, 0.106790, 0.103019, 0.099647, 0.097696", \
            "0.220803, 0.196055, 0.174098, 0.156750, 0.148983, 0.141116, 0.135910", \
            "0.357774, 0.327828, 0.293462, 0.260424, 0.246114, 0.231454, 0.220423" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.088782, 0.083376, 0.081855, 0.081947, 0.082301, 0.082796, 0.082992", \
            "0.091002, 0.084928, 0.082642, 0.082345, 0.082601, 0.083064, 0.083528", \
            "0.101505, 0.092664, 0.088055, 0.086079, 0.085760, 0.085833, 0.086100", \
            "0.122818, 0.109449, 0.100465, 0.095464, 0.093945, 0.092980, 0.092707", \
            "0.162575, 0.143879, 0.128097, 0.117314, 0.113445, 0.110333, 0.108707", \
            "0.235872, 0.211885, 0.187265, 0.165794, 0.157239, 0.149708, 0.144989", \
            "0.369971, 0.341722, 0.307852, 0.270085, 0.252031, 0.235389, 0.224458" );
        }
      }
    }
  }
}
