/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner ss135 (mos_ss, 1.35 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_slow_1p35V_125C) {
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
  nom_voltage : 1.35;
  nom_temperature : 125;
  operating_conditions (ss135_op) {
    process : 1;
    voltage : 1.35;
    temperature : 125;
  }
  default_operating_conditions : ss135_op;
  voltage_map (VDD, 1.35);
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
    cell_leakage_power : 4010.2492;
    leakage_power () { when : "!A"; value : 5688.4950; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2332.0035; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004812;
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
            "0.1278, 0.1481, 0.1758, 0.2252, 0.2730, 0.3678, 0.5095", \
            "0.1587, 0.1790, 0.2066, 0.2560, 0.3038, 0.3987, 0.5404", \
            "0.1898, 0.2100, 0.2374, 0.2868, 0.3346, 0.4294, 0.5712", \
            "0.2455, 0.2669, 0.2947, 0.3438, 0.3913, 0.4859, 0.6276", \
            "0.3232, 0.3480, 0.3790, 0.4297, 0.4770, 0.5708, 0.7117", \
            "0.4260, 0.4549, 0.4914, 0.5471, 0.5953, 0.6885, 0.8284", \
            "0.5608, 0.5935, 0.6370, 0.7031, 0.7562, 0.8512, 0.9898" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1446, 0.1661, 0.1945, 0.2419, 0.2853, 0.3688, 0.4920", \
            "0.1755, 0.1969, 0.2252, 0.2726, 0.3161, 0.3996, 0.5227", \
            "0.2064, 0.2278, 0.2560, 0.3035, 0.3469, 0.4304, 0.5536", \
            "0.2642, 0.2859, 0.3142, 0.3616, 0.4050, 0.4884, 0.6116", \
            "0.3468, 0.3710, 0.4020, 0.4516, 0.4955, 0.5789, 0.7014", \
            "0.4558, 0.4831, 0.5185, 0.5728, 0.6187, 0.7031, 0.8255", \
            "0.5990, 0.6298, 0.6708, 0.7339, 0.7845, 0.8727, 0.9957" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0483, 0.0661, 0.0963, 0.1612, 0.2287, 0.3663, 0.5740", \
            "0.0483, 0.0661, 0.0964, 0.1611, 0.2287, 0.3663, 0.5741", \
            "0.0489, 0.0665, 0.0964, 0.1612, 0.2288, 0.3663, 0.5741", \
            "0.0566, 0.0725, 0.1003, 0.1627, 0.2293, 0.3664, 0.5741", \
            "0.0740, 0.0903, 0.1156, 0.1719, 0.2348, 0.3684, 0.5747", \
            "0.1015, 0.1187, 0.1434, 0.1931, 0.2502, 0.3768, 0.5787", \
            "0.1447, 0.1628, 0.1895, 0.2364, 0.2851, 0.3994, 0.5909" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0528, 0.0688, 0.0941, 0.1443, 0.1957, 0.3011, 0.4625", \
            "0.0530, 0.0691, 0.0942, 0.1443, 0.1957, 0.3012, 0.4626", \
            "0.0530, 0.0692, 0.0943, 0.1444, 0.1957, 0.3012, 0.4626", \
            "0.0589, 0.0736, 0.0973, 0.1459, 0.1966, 0.3015, 0.4627", \
            "0.0769, 0.0912, 0.1128, 0.1571, 0.2046, 0.3056, 0.4643", \
            "0.1056, 0.1193, 0.1407, 0.1808, 0.2240, 0.3188, 0.4721", \
            "0.1481, 0.1635, 0.1846, 0.2240, 0.2617, 0.3472, 0.4906" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.042446, 0.042751, 0.043578, 0.044613, 0.045147, 0.045669, 0.045981", \
            "0.042181, 0.042372, 0.043065, 0.044053, 0.044627, 0.045233, 0.045630", \
            "0.042505, 0.042391, 0.042825, 0.043655, 0.044221, 0.044887, 0.045373", \
            "0.044775, 0.043661, 0.043496, 0.043855, 0.044264, 0.044866, 0.045400", \
            "0.050674, 0.047803, 0.046545, 0.046039, 0.046062, 0.046371, 0.046791", \
            "0.063600, 0.057435, 0.054175, 0.052187, 0.051525, 0.051160, 0.051151", \
            "0.089931, 0.078527, 0.072203, 0.067304, 0.065368, 0.063696, 0.062815" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.049854, 0.049438, 0.050090, 0.050977, 0.051500, 0.051959, 0.052195", \
            "0.049485, 0.049018, 0.049569, 0.050475, 0.050959, 0.051467, 0.051828", \
            "0.049625, 0.048921, 0.049293, 0.050130, 0.050671, 0.051254, 0.051683", \
            "0.052051, 0.050386, 0.050074, 0.050487, 0.050919, 0.051492, 0.051961", \
            "0.058890, 0.054967, 0.053239, 0.052674, 0.052749, 0.053079, 0.053464", \
            "0.072855, 0.065566, 0.061270, 0.058896, 0.058199, 0.057871, 0.057901", \
            "0.099418, 0.088142, 0.079430, 0.073691, 0.071580, 0.069844, 0.068984" );
        }
      }
    }
  }
}
