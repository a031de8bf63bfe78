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
    cell_leakage_power : 4010.2425;
    leakage_power () { when : "!A"; value : 5688.4815; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2332.0035; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004813;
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
            "0.1284, 0.1489, 0.1767, 0.2265, 0.2746, 0.3700, 0.5126", \
            "0.1593, 0.1798, 0.2075, 0.2572, 0.3054, 0.4008, 0.5434", \
            "0.1904, 0.2107, 0.2383, 0.2880, 0.3361, 0.4316, 0.5742", \
            "0.2462, 0.2676, 0.2956, 0.3450, 0.3929, 0.4881, 0.6306", \
            "0.3240, 0.3488, 0.3800, 0.4310, 0.4786, 0.5730, 0.7148", \
            "0.4270, 0.4559, 0.4925, 0.5485, 0.5970, 0.6908, 0.8315", \
            "0.5620, 0.5947, 0.6384, 0.7047, 0.7581, 0.8536, 0.9931" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1455, 0.1670, 0.1955, 0.2433, 0.2871, 0.3714, 0.4957", \
            "0.1763, 0.1978, 0.2262, 0.2740, 0.3178, 0.4021, 0.5265", \
            "0.2072, 0.2286, 0.2570, 0.3048, 0.3487, 0.4330, 0.5573", \
            "0.2650, 0.2867, 0.3152, 0.3630, 0.4067, 0.4910, 0.6153", \
            "0.3477, 0.3719, 0.4031, 0.4530, 0.4973, 0.5814, 0.7051", \
            "0.4569, 0.4842, 0.5197, 0.5743, 0.6206, 0.7056, 0.8292", \
            "0.6002, 0.6311, 0.6722, 0.7355, 0.7864, 0.8753, 0.9994" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0487, 0.0665, 0.0968, 0.1622, 0.2301, 0.3684, 0.5775", \
            "0.0484, 0.0664, 0.0970, 0.1621, 0.2301, 0.3684, 0.5774", \
            "0.0491, 0.0668, 0.0971, 0.1622, 0.2301, 0.3685, 0.5775", \
            "0.0568, 0.0728, 0.1008, 0.1636, 0.2307, 0.3685, 0.5775", \
            "0.0743, 0.0906, 0.1160, 0.1728, 0.2361, 0.3706, 0.5781", \
            "0.1016, 0.1188, 0.1439, 0.1940, 0.2515, 0.3790, 0.5820", \
            "0.1448, 0.1630, 0.1898, 0.2368, 0.2859, 0.4012, 0.5942" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0535, 0.0695, 0.0951, 0.1457, 0.1977, 0.3043, 0.4673", \
            "0.0536, 0.0698, 0.0951, 0.1458, 0.1977, 0.3042, 0.4673", \
            "0.0536, 0.0700, 0.0953, 0.1458, 0.1978, 0.3043, 0.4673", \
            "0.0596, 0.0743, 0.0982, 0.1473, 0.1985, 0.3046, 0.4674", \
            "0.0775, 0.0918, 0.1137, 0.1585, 0.2064, 0.3086, 0.4689", \
            "0.1061, 0.1200, 0.1415, 0.1820, 0.2258, 0.3215, 0.4766", \
            "0.1484, 0.1641, 0.1855, 0.2251, 0.2633, 0.3498, 0.4950" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.042491, 0.042774, 0.043604, 0.044649, 0.045186, 0.045712, 0.046035", \
            "0.042223, 0.042393, 0.043089, 0.044087, 0.044666, 0.045275, 0.045670", \
            "0.042545, 0.042411, 0.042846, 0.043687, 0.044258, 0.044929, 0.045427", \
            "0.044824, 0.043684, 0.043513, 0.043879, 0.044293, 0.044902, 0.045441", \
            "0.050760, 0.047834, 0.046560, 0.046053, 0.046082, 0.046398, 0.046818", \
            "0.063680, 0.057480, 0.054185, 0.052190, 0.051531, 0.051172, 0.051165", \
            "0.089962, 0.078571, 0.072195, 0.067285, 0.065345, 0.063677, 0.062802" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.049836, 0.049443, 0.050102, 0.050995, 0.051520, 0.051983, 0.052221", \
            "0.049452, 0.049024, 0.049582, 0.050494, 0.050980, 0.051490, 0.051854", \
            "0.049605, 0.048926, 0.049306, 0.050148, 0.050692, 0.051277, 0.051708", \
            "0.052018, 0.050383, 0.050081, 0.050501, 0.050936, 0.051513, 0.051984", \
            "0.058803, 0.054938, 0.053234, 0.052681, 0.052760, 0.053095, 0.053484", \
            "0.072690, 0.065476, 0.061233, 0.058888, 0.058196, 0.057876, 0.057911", \
            "0.099148, 0.087947, 0.079320, 0.073636, 0.071543, 0.069824, 0.068974" );
        }
      }
    }
  }
}
