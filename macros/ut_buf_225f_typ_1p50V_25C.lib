/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner tt150 (mos_tt, 1.50 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_typ_1p50V_25C) {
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
  nom_voltage : 1.50;
  nom_temperature : 25;
  operating_conditions (tt150_op) {
    process : 1;
    voltage : 1.50;
    temperature : 25;
  }
  default_operating_conditions : tt150_op;
  voltage_map (VDD, 1.50);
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
    cell_leakage_power : 1258.4288;
    leakage_power () { when : "!A"; value : 1772.5800; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 744.2775; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004995;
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
            "0.0854, 0.0992, 0.1180, 0.1517, 0.1841, 0.2482, 0.3441", \
            "0.1154, 0.1291, 0.1479, 0.1814, 0.2139, 0.2780, 0.3739", \
            "0.1433, 0.1571, 0.1759, 0.2093, 0.2416, 0.3057, 0.4015", \
            "0.1841, 0.1995, 0.2195, 0.2534, 0.2856, 0.3492, 0.4447", \
            "0.2393, 0.2566, 0.2791, 0.3150, 0.3472, 0.4105, 0.5055", \
            "0.3123, 0.3317, 0.3579, 0.3984, 0.4325, 0.4958, 0.5899", \
            "0.4067, 0.4283, 0.4586, 0.5066, 0.5458, 0.6133, 0.7080" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1002, 0.1142, 0.1328, 0.1637, 0.1916, 0.2449, 0.3231", \
            "0.1296, 0.1436, 0.1621, 0.1930, 0.2210, 0.2743, 0.3524", \
            "0.1582, 0.1720, 0.1905, 0.2213, 0.2492, 0.3025, 0.3807", \
            "0.2026, 0.2173, 0.2368, 0.2685, 0.2966, 0.3497, 0.4277", \
            "0.2624, 0.2786, 0.3001, 0.3339, 0.3630, 0.4168, 0.4947", \
            "0.3425, 0.3604, 0.3846, 0.4225, 0.4538, 0.5092, 0.5872", \
            "0.4492, 0.4692, 0.4968, 0.5407, 0.5766, 0.6372, 0.7180" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0327, 0.0454, 0.0662, 0.1107, 0.1569, 0.2512, 0.3938", \
            "0.0329, 0.0453, 0.0664, 0.1108, 0.1570, 0.2513, 0.3939", \
            "0.0356, 0.0474, 0.0674, 0.1112, 0.1572, 0.2513, 0.3939", \
            "0.0444, 0.0559, 0.0744, 0.1149, 0.1593, 0.2520, 0.3940", \
            "0.0579, 0.0695, 0.0875, 0.1243, 0.1656, 0.2552, 0.3954", \
            "0.0804, 0.0922, 0.1100, 0.1441, 0.1812, 0.2644, 0.4002", \
            "0.1165, 0.1267, 0.1471, 0.1829, 0.2153, 0.2889, 0.4163" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0363, 0.0469, 0.0633, 0.0955, 0.1282, 0.1957, 0.2992", \
            "0.0366, 0.0470, 0.0634, 0.0955, 0.1284, 0.1957, 0.2991", \
            "0.0380, 0.0482, 0.0641, 0.0959, 0.1286, 0.1958, 0.2992", \
            "0.0473, 0.0567, 0.0710, 0.1006, 0.1318, 0.1974, 0.2997", \
            "0.0616, 0.0706, 0.0849, 0.1123, 0.1412, 0.2038, 0.3033", \
            "0.0846, 0.0935, 0.1068, 0.1336, 0.1597, 0.2170, 0.3120", \
            "0.1202, 0.1276, 0.1438, 0.1699, 0.1952, 0.2477, 0.3343" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.054404, 0.055080, 0.055995, 0.057245, 0.057924, 0.058626, 0.058965", \
            "0.054864, 0.054695, 0.055101, 0.056217, 0.056921, 0.057783, 0.058380", \
            "0.057232, 0.055891, 0.055626, 0.056052, 0.056559, 0.057292, 0.057900", \
            "0.065005, 0.061079, 0.059400, 0.058533, 0.058575, 0.058951, 0.059445", \
            "0.080091, 0.072300, 0.068173, 0.065595, 0.064745, 0.064251, 0.064245", \
            "0.110278, 0.097662, 0.088646, 0.082968, 0.080458, 0.078317, 0.077190", \
            "0.169047, 0.151055, 0.134090, 0.122296, 0.116772, 0.111660, 0.108285" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.065852, 0.063859, 0.064171, 0.064939, 0.065444, 0.066042, 0.066282", \
            "0.065572, 0.063457, 0.063403, 0.064220, 0.064791, 0.065411, 0.065879", \
            "0.068117, 0.065048, 0.064316, 0.064679, 0.065147, 0.065776, 0.066285", \
            "0.076500, 0.070708, 0.068146, 0.067323, 0.067375, 0.067719, 0.068128", \
            "0.093499, 0.083609, 0.077617, 0.074526, 0.073691, 0.073291, 0.073314", \
            "0.125173, 0.110669, 0.099074, 0.091652, 0.089047, 0.087051, 0.086072", \
            "0.183319, 0.164216, 0.145305, 0.129658, 0.123634, 0.118444, 0.115288" );
        }
      }
    }
  }
}
