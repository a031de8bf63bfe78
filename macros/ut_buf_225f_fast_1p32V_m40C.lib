/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner ff (mos_ff, 1.32 V, -40 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_fast_1p32V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff_op) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : ff_op;
  voltage_map (VDD, 1.32);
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
    cell_leakage_power : 874.4650;
    leakage_power () { when : "!A"; value : 1173.5460; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 575.3840; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005125;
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
            "0.0833, 0.0965, 0.1140, 0.1445, 0.1735, 0.2304, 0.3153", \
            "0.1168, 0.1299, 0.1473, 0.1778, 0.2068, 0.2638, 0.3486", \
            "0.1483, 0.1614, 0.1789, 0.2093, 0.2383, 0.2952, 0.3800", \
            "0.1964, 0.2114, 0.2303, 0.2613, 0.2902, 0.3467, 0.4313", \
            "0.2633, 0.2807, 0.3024, 0.3358, 0.3652, 0.4216, 0.5057", \
            "0.3541, 0.3743, 0.4003, 0.4389, 0.4704, 0.5274, 0.6108", \
            "0.4776, 0.5009, 0.5321, 0.5788, 0.6158, 0.6775, 0.7618" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0962, 0.1095, 0.1267, 0.1549, 0.1804, 0.2292, 0.3007", \
            "0.1279, 0.1411, 0.1582, 0.1864, 0.2120, 0.2608, 0.3323", \
            "0.1584, 0.1716, 0.1886, 0.2169, 0.2425, 0.2912, 0.3628", \
            "0.2062, 0.2208, 0.2391, 0.2681, 0.2938, 0.3425, 0.4138", \
            "0.2698, 0.2864, 0.3072, 0.3388, 0.3656, 0.4149, 0.4862", \
            "0.3511, 0.3702, 0.3945, 0.4309, 0.4600, 0.5111, 0.5826", \
            "0.4526, 0.4743, 0.5028, 0.5465, 0.5808, 0.6372, 0.7114" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0316, 0.0426, 0.0609, 0.0998, 0.1397, 0.2215, 0.3456", \
            "0.0314, 0.0427, 0.0610, 0.0998, 0.1397, 0.2215, 0.3455", \
            "0.0341, 0.0447, 0.0620, 0.1002, 0.1400, 0.2216, 0.3456", \
            "0.0434, 0.0533, 0.0692, 0.1040, 0.1421, 0.2224, 0.3457", \
            "0.0580, 0.0683, 0.0835, 0.1147, 0.1498, 0.2265, 0.3476", \
            "0.0816, 0.0927, 0.1078, 0.1368, 0.1672, 0.2373, 0.3537", \
            "0.1173, 0.1304, 0.1480, 0.1778, 0.2048, 0.2650, 0.3714" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0339, 0.0438, 0.0591, 0.0895, 0.1206, 0.1842, 0.2816", \
            "0.0339, 0.0440, 0.0593, 0.0896, 0.1205, 0.1842, 0.2816", \
            "0.0350, 0.0448, 0.0598, 0.0900, 0.1209, 0.1843, 0.2816", \
            "0.0447, 0.0535, 0.0668, 0.0944, 0.1238, 0.1857, 0.2821", \
            "0.0601, 0.0688, 0.0815, 0.1067, 0.1339, 0.1924, 0.2860", \
            "0.0839, 0.0929, 0.1064, 0.1295, 0.1535, 0.2065, 0.2955", \
            "0.1206, 0.1293, 0.1446, 0.1687, 0.1899, 0.2381, 0.3182" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.042105, 0.043357, 0.044241, 0.045374, 0.045927, 0.046472, 0.046702", \
            "0.041788, 0.042607, 0.043190, 0.044228, 0.044838, 0.045502, 0.045962", \
            "0.042979, 0.042781, 0.043020, 0.043733, 0.044372, 0.045054, 0.045593", \
            "0.046907, 0.045347, 0.044718, 0.044615, 0.045028, 0.045568, 0.046094", \
            "0.055346, 0.051128, 0.049125, 0.048070, 0.047870, 0.047928, 0.048220", \
            "0.073192, 0.065104, 0.059999, 0.057277, 0.056162, 0.055348, 0.054965", \
            "0.106791, 0.095530, 0.086313, 0.078925, 0.076069, 0.073562, 0.072112" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.048763, 0.048812, 0.049787, 0.050820, 0.051372, 0.051982, 0.052243", \
            "0.048373, 0.048249, 0.048959, 0.050028, 0.050647, 0.051290, 0.051756", \
            "0.049539, 0.048802, 0.049066, 0.049887, 0.050480, 0.051190, 0.051733", \
            "0.053655, 0.051281, 0.050624, 0.050816, 0.051212, 0.051825, 0.052386", \
            "0.063024, 0.057766, 0.055266, 0.054256, 0.054173, 0.054411, 0.054811", \
            "0.081582, 0.072470, 0.066498, 0.063204, 0.062157, 0.061534, 0.061411", \
            "0.116019, 0.102892, 0.091567, 0.083670, 0.080818, 0.078484, 0.077205" );
        }
      }
    }
  }
}
