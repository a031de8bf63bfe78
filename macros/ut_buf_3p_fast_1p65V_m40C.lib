/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner ff165 (mos_ff, 1.65 V, -40 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_fast_1p65V_m40C) {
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
    cell_leakage_power : 39104.3400;
    leakage_power () { when : "!A"; value : 21461.3850; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 56747.2950; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005196;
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
            "0.1539, 0.1668, 0.1843, 0.2140, 0.2415, 0.2945, 0.3730", \
            "0.1817, 0.1945, 0.2120, 0.2418, 0.2692, 0.3222, 0.4008", \
            "0.2067, 0.2195, 0.2370, 0.2667, 0.2942, 0.3472, 0.4257", \
            "0.2450, 0.2580, 0.2755, 0.3053, 0.3327, 0.3857, 0.4642", \
            "0.2983, 0.3114, 0.3292, 0.3591, 0.3865, 0.4395, 0.5180", \
            "0.3715, 0.3851, 0.4037, 0.4341, 0.4616, 0.5146, 0.5929", \
            "0.4700, 0.4844, 0.5039, 0.5358, 0.5642, 0.6174, 0.6954" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1496, 0.1620, 0.1788, 0.2066, 0.2313, 0.2777, 0.3450", \
            "0.1775, 0.1898, 0.2066, 0.2344, 0.2592, 0.3056, 0.3729", \
            "0.2016, 0.2139, 0.2307, 0.2585, 0.2833, 0.3297, 0.3970", \
            "0.2377, 0.2502, 0.2669, 0.2947, 0.3195, 0.3659, 0.4332", \
            "0.2888, 0.3013, 0.3182, 0.3461, 0.3709, 0.4174, 0.4847", \
            "0.3587, 0.3715, 0.3890, 0.4175, 0.4424, 0.4889, 0.5561", \
            "0.4496, 0.4632, 0.4815, 0.5113, 0.5375, 0.5847, 0.6516" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0335, 0.0448, 0.0627, 0.0990, 0.1364, 0.2136, 0.3318", \
            "0.0333, 0.0448, 0.0625, 0.0987, 0.1363, 0.2136, 0.3318", \
            "0.0337, 0.0449, 0.0629, 0.0990, 0.1364, 0.2136, 0.3318", \
            "0.0348, 0.0455, 0.0634, 0.0993, 0.1366, 0.2137, 0.3318", \
            "0.0366, 0.0478, 0.0648, 0.1004, 0.1375, 0.2141, 0.3320", \
            "0.0405, 0.0521, 0.0696, 0.1044, 0.1396, 0.2153, 0.3324", \
            "0.0480, 0.0590, 0.0764, 0.1090, 0.1448, 0.2186, 0.3340" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0351, 0.0445, 0.0592, 0.0885, 0.1177, 0.1778, 0.2703", \
            "0.0352, 0.0446, 0.0593, 0.0885, 0.1177, 0.1777, 0.2702", \
            "0.0353, 0.0446, 0.0593, 0.0886, 0.1177, 0.1777, 0.2702", \
            "0.0360, 0.0452, 0.0601, 0.0887, 0.1180, 0.1779, 0.2703", \
            "0.0379, 0.0470, 0.0613, 0.0897, 0.1185, 0.1783, 0.2705", \
            "0.0415, 0.0505, 0.0657, 0.0936, 0.1217, 0.1800, 0.2712", \
            "0.0497, 0.0582, 0.0718, 0.0988, 0.1267, 0.1851, 0.2740" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "1.024023, 0.947183, 0.912945, 0.902270, 0.902269, 0.904530, 0.906510", \
            "1.028923, 0.947958, 0.913358, 0.903095, 0.902649, 0.904860, 0.907335", \
            "1.034649, 0.955779, 0.920354, 0.907995, 0.907021, 0.908655, 0.911295", \
            "1.083835, 0.980348, 0.938108, 0.922333, 0.917862, 0.918720, 0.921030", \
            "1.160263, 1.049301, 0.993944, 0.965943, 0.959326, 0.954690, 0.954855", \
            "1.309259, 1.170477, 1.071394, 1.047602, 1.054894, 1.047090, 1.046100", \
            "1.603025, 1.419248, 1.301751, 1.220670, 1.134919, 1.148070, 1.144275" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "1.049869, 0.930674, 0.870583, 0.851265, 0.848620, 0.848422, 0.849229", \
            "1.051763, 0.930994, 0.870078, 0.850654, 0.848143, 0.848103, 0.849064", \
            "1.061471, 0.939160, 0.876467, 0.855108, 0.852157, 0.852072, 0.853198", \
            "1.090398, 0.962892, 0.894189, 0.869128, 0.865044, 0.864310, 0.865267", \
            "1.156734, 1.018337, 0.938581, 0.904287, 0.896793, 0.893538, 0.893368", \
            "1.303347, 1.142915, 1.049989, 0.994057, 0.977143, 0.965926, 0.960955", \
            "1.609593, 1.417512, 1.275186, 1.178793, 1.151949, 1.130405, 1.111613" );
        }
      }
    }
  }
}
