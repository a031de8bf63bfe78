/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_slow_1p08V_125C) {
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss_op) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss_op;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 26430.1920;
    leakage_power () { when : "!A"; value : 14615.1000; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 38245.2840; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004741;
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
            "0.4897, 0.5320, 0.5855, 0.6776, 0.7649, 0.9370, 1.1940", \
            "0.5250, 0.5671, 0.6207, 0.7127, 0.8000, 0.9721, 1.2291", \
            "0.5599, 0.6020, 0.6556, 0.7476, 0.8349, 1.0070, 1.2640", \
            "0.6304, 0.6726, 0.7262, 0.8182, 0.9054, 1.0775, 1.3345", \
            "0.7659, 0.8081, 0.8617, 0.9536, 1.0409, 1.2130, 1.4700", \
            "0.9853, 1.0283, 1.0824, 1.1745, 1.2617, 1.4337, 1.6906", \
            "1.2900, 1.3362, 1.3928, 1.4860, 1.5732, 1.7446, 2.0013" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.4677, 0.5097, 0.5625, 0.6488, 0.7270, 0.8766, 1.0965", \
            "0.5038, 0.5458, 0.5986, 0.6850, 0.7632, 0.9127, 1.1326", \
            "0.5397, 0.5817, 0.6345, 0.7209, 0.7991, 0.9486, 1.1685", \
            "0.6123, 0.6543, 0.7071, 0.7935, 0.8716, 1.0212, 1.2411", \
            "0.7496, 0.7916, 0.8443, 0.9307, 1.0089, 1.1584, 1.3784", \
            "0.9688, 1.0111, 1.0642, 1.1507, 1.2289, 1.3784, 1.5983", \
            "1.2846, 1.3287, 1.3830, 1.4706, 1.5491, 1.6985, 1.9183" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.1003, 0.1317, 0.1838, 0.2958, 0.4136, 0.6557, 1.0233", \
            "0.1003, 0.1317, 0.1838, 0.2958, 0.4136, 0.6557, 1.0233", \
            "0.1003, 0.1317, 0.1838, 0.2958, 0.4137, 0.6557, 1.0233", \
            "0.1002, 0.1316, 0.1839, 0.2958, 0.4137, 0.6557, 1.0234", \
            "0.1006, 0.1318, 0.1839, 0.2959, 0.4137, 0.6557, 1.0234", \
            "0.1054, 0.1361, 0.1869, 0.2970, 0.4144, 0.6559, 1.0234", \
            "0.1192, 0.1495, 0.1984, 0.3038, 0.4179, 0.6570, 1.0239" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.1051, 0.1343, 0.1795, 0.2696, 0.3617, 0.5509, 0.8407", \
            "0.1051, 0.1343, 0.1796, 0.2696, 0.3617, 0.5509, 0.8407", \
            "0.1051, 0.1344, 0.1796, 0.2695, 0.3617, 0.5509, 0.8407", \
            "0.1051, 0.1343, 0.1796, 0.2696, 0.3617, 0.5509, 0.8407", \
            "0.1053, 0.1344, 0.1796, 0.2696, 0.3617, 0.5509, 0.8407", \
            "0.1081, 0.1369, 0.1818, 0.2707, 0.3623, 0.5512, 0.8408", \
            "0.1189, 0.1468, 0.1898, 0.2759, 0.3660, 0.5529, 0.8416" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.317875, 0.320987, 0.326516, 0.333472, 0.336668, 0.337403, 0.332208", \
            "0.317600, 0.320728, 0.326322, 0.333472, 0.337198, 0.339368, 0.336096", \
            "0.317359, 0.320512, 0.326095, 0.333288, 0.337208, 0.340265, 0.338688", \
            "0.316924, 0.320069, 0.325652, 0.332845, 0.336863, 0.340751, 0.341388", \
            "0.316681, 0.319702, 0.325080, 0.331981, 0.336031, 0.340319, 0.342900", \
            "0.319544, 0.319486, 0.325188, 0.331614, 0.335502, 0.340297, 0.343548", \
            "0.327662, 0.324281, 0.330167, 0.336193, 0.341215, 0.344002, 0.348840" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.297301, 0.300812, 0.307667, 0.315649, 0.319724, 0.323745, 0.326377", \
            "0.297211, 0.300627, 0.307441, 0.315415, 0.319491, 0.323513, 0.326147", \
            "0.296970, 0.300358, 0.307165, 0.315133, 0.319211, 0.323238, 0.325875", \
            "0.296528, 0.299892, 0.306665, 0.314619, 0.318706, 0.322750, 0.325403", \
            "0.296274, 0.299307, 0.305745, 0.313584, 0.317744, 0.321952, 0.324759", \
            "0.297567, 0.299138, 0.304586, 0.311979, 0.316286, 0.320904, 0.324131", \
            "0.303965, 0.302452, 0.305800, 0.311886, 0.315951, 0.320777, 0.324478" );
        }
      }
    }
  }
}
