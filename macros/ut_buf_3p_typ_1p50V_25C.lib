/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner tt150 (mos_tt, 1.50 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_typ_1p50V_25C) {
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
    cell_leakage_power : 13834.0800;
    leakage_power () { when : "!A"; value : 8804.1600; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 18864.0000; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004999;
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
            "0.2186, 0.2374, 0.2623, 0.3051, 0.3453, 0.4242, 0.5417", \
            "0.2480, 0.2668, 0.2917, 0.3345, 0.3747, 0.4535, 0.5711", \
            "0.2769, 0.2956, 0.3205, 0.3632, 0.4035, 0.4824, 0.5999", \
            "0.3274, 0.3462, 0.3711, 0.4138, 0.4540, 0.5329, 0.6504", \
            "0.4002, 0.4193, 0.4446, 0.4874, 0.5276, 0.6064, 0.7239", \
            "0.4991, 0.5190, 0.5451, 0.5885, 0.6286, 0.7072, 0.8246", \
            "0.6325, 0.6538, 0.6816, 0.7267, 0.7672, 0.8457, 0.9625" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.2077, 0.2260, 0.2501, 0.2894, 0.3244, 0.3902, 0.4858", \
            "0.2376, 0.2559, 0.2800, 0.3193, 0.3543, 0.4201, 0.5157", \
            "0.2662, 0.2845, 0.3086, 0.3479, 0.3829, 0.4487, 0.5443", \
            "0.3137, 0.3320, 0.3561, 0.3954, 0.4304, 0.4962, 0.5918", \
            "0.3813, 0.3997, 0.4239, 0.4633, 0.4983, 0.5641, 0.6597", \
            "0.4741, 0.4927, 0.5174, 0.5572, 0.5924, 0.6582, 0.7537", \
            "0.5968, 0.6164, 0.6422, 0.6837, 0.7195, 0.7856, 0.8809" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0458, 0.0619, 0.0872, 0.1409, 0.1969, 0.3123, 0.4881", \
            "0.0459, 0.0616, 0.0874, 0.1409, 0.1970, 0.3123, 0.4881", \
            "0.0459, 0.0619, 0.0873, 0.1409, 0.1969, 0.3123, 0.4881", \
            "0.0465, 0.0620, 0.0876, 0.1409, 0.1970, 0.3123, 0.4881", \
            "0.0488, 0.0642, 0.0894, 0.1421, 0.1977, 0.3126, 0.4881", \
            "0.0539, 0.0702, 0.0945, 0.1450, 0.1995, 0.3134, 0.4884", \
            "0.0620, 0.0781, 0.1031, 0.1522, 0.2056, 0.3158, 0.4894" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0484, 0.0618, 0.0820, 0.1216, 0.1615, 0.2434, 0.3695", \
            "0.0486, 0.0616, 0.0822, 0.1217, 0.1616, 0.2435, 0.3695", \
            "0.0483, 0.0618, 0.0821, 0.1215, 0.1616, 0.2434, 0.3695", \
            "0.0487, 0.0619, 0.0824, 0.1217, 0.1617, 0.2435, 0.3695", \
            "0.0504, 0.0633, 0.0833, 0.1225, 0.1621, 0.2438, 0.3696", \
            "0.0549, 0.0673, 0.0867, 0.1247, 0.1641, 0.2447, 0.3701", \
            "0.0623, 0.0745, 0.0939, 0.1322, 0.1710, 0.2494, 0.3724" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.727212, 0.695565, 0.687885, 0.690495, 0.694725, 0.700800, 0.705750", \
            "0.727083, 0.694905, 0.687375, 0.690300, 0.694875, 0.701100, 0.705450", \
            "0.728079, 0.695400, 0.687630, 0.690630, 0.694980, 0.701100, 0.706050", \
            "0.737068, 0.702525, 0.692460, 0.693675, 0.697725, 0.703200, 0.707700", \
            "0.768519, 0.724665, 0.709680, 0.705390, 0.706980, 0.711750, 0.716700", \
            "0.826800, 0.773970, 0.754380, 0.742875, 0.741900, 0.746100, 0.749550", \
            "0.945870, 0.861075, 0.817485, 0.761340, 0.773700, 0.780000, 0.789450" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.729258, 0.671055, 0.654593, 0.655722, 0.659053, 0.663300, 0.666473", \
            "0.728643, 0.670420, 0.653979, 0.655081, 0.658397, 0.662654, 0.665842", \
            "0.728892, 0.670581, 0.654183, 0.655113, 0.658413, 0.662724, 0.665975", \
            "0.736194, 0.675558, 0.657133, 0.657127, 0.660381, 0.664930, 0.668493", \
            "0.759402, 0.692635, 0.669127, 0.665979, 0.668434, 0.672705, 0.676376", \
            "0.813647, 0.735165, 0.701809, 0.691384, 0.691080, 0.693481, 0.696576", \
            "0.943016, 0.839712, 0.783021, 0.764053, 0.755451, 0.749476, 0.747840" );
        }
      }
    }
  }
}
