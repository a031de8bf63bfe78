/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_slow_1p08V_125C) {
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
    cell_leakage_power : 2576.7234;
    leakage_power () { when : "!A"; value : 3606.6276; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1546.8192; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004727;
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
            "0.1903, 0.2203, 0.2608, 0.3337, 0.4042, 0.5439, 0.7527", \
            "0.2264, 0.2564, 0.2969, 0.3698, 0.4403, 0.5800, 0.7888", \
            "0.2624, 0.2923, 0.3328, 0.4056, 0.4762, 0.6159, 0.8247", \
            "0.3350, 0.3648, 0.4051, 0.4779, 0.5485, 0.6883, 0.8971", \
            "0.4640, 0.4967, 0.5383, 0.6107, 0.6808, 0.8201, 1.0288", \
            "0.6485, 0.6896, 0.7380, 0.8142, 0.8843, 1.0223, 1.2292", \
            "0.8995, 0.9520, 1.0135, 1.1016, 1.1748, 1.3123, 1.5175" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.2204, 0.2518, 0.2923, 0.3603, 0.4228, 0.5434, 0.7215", \
            "0.2555, 0.2867, 0.3273, 0.3953, 0.4579, 0.5785, 0.7567", \
            "0.2904, 0.3217, 0.3622, 0.4302, 0.4928, 0.6135, 0.7918", \
            "0.3610, 0.3921, 0.4325, 0.5006, 0.5632, 0.6840, 0.8625", \
            "0.4903, 0.5230, 0.5642, 0.6324, 0.6949, 0.8155, 0.9939", \
            "0.6750, 0.7143, 0.7615, 0.8344, 0.8982, 1.0189, 1.1960", \
            "0.9175, 0.9666, 1.0248, 1.1082, 1.1763, 1.2995, 1.4763" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0702, 0.0957, 0.1401, 0.2341, 0.3314, 0.5291, 0.8273", \
            "0.0702, 0.0957, 0.1401, 0.2342, 0.3314, 0.5291, 0.8273", \
            "0.0702, 0.0959, 0.1402, 0.2342, 0.3315, 0.5291, 0.8273", \
            "0.0708, 0.0965, 0.1404, 0.2343, 0.3315, 0.5291, 0.8273", \
            "0.0886, 0.1096, 0.1482, 0.2373, 0.3328, 0.5293, 0.8273", \
            "0.1264, 0.1475, 0.1801, 0.2575, 0.3453, 0.5346, 0.8291", \
            "0.1880, 0.2119, 0.2432, 0.3065, 0.3822, 0.5560, 0.8404" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0782, 0.1014, 0.1383, 0.2120, 0.2876, 0.4421, 0.6778", \
            "0.0782, 0.1015, 0.1383, 0.2120, 0.2876, 0.4421, 0.6778", \
            "0.0783, 0.1015, 0.1384, 0.2121, 0.2876, 0.4421, 0.6778", \
            "0.0786, 0.1019, 0.1387, 0.2122, 0.2877, 0.4421, 0.6778", \
            "0.0923, 0.1120, 0.1451, 0.2153, 0.2893, 0.4427, 0.6779", \
            "0.1303, 0.1486, 0.1773, 0.2393, 0.3066, 0.4521, 0.6820", \
            "0.1909, 0.2103, 0.2375, 0.2910, 0.3497, 0.4820, 0.7008" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.026240, 0.026920, 0.027658, 0.028355, 0.028644, 0.028777, 0.028518", \
            "0.026052, 0.026691, 0.027390, 0.028096, 0.028427, 0.028665, 0.028561", \
            "0.025923, 0.026485, 0.027113, 0.027804, 0.028164, 0.028491, 0.028531", \
            "0.025763, 0.026162, 0.026680, 0.027332, 0.027720, 0.028150, 0.028386", \
            "0.026148, 0.026196, 0.026518, 0.027035, 0.027396, 0.027859, 0.028230", \
            "0.027666, 0.027178, 0.027141, 0.027402, 0.027631, 0.028025, 0.028417", \
            "0.031637, 0.030151, 0.029343, 0.029106, 0.029231, 0.029456, 0.029743" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.029841, 0.030524, 0.031319, 0.032068, 0.032427, 0.032837, 0.033079", \
            "0.029680, 0.030331, 0.031099, 0.031866, 0.032218, 0.032595, 0.032930", \
            "0.029572, 0.030144, 0.030857, 0.031612, 0.031992, 0.032390, 0.032743", \
            "0.029414, 0.029828, 0.030431, 0.031176, 0.031597, 0.032052, 0.032429", \
            "0.029844, 0.029886, 0.030242, 0.030855, 0.031273, 0.031779, 0.032183", \
            "0.031618, 0.030938, 0.030843, 0.031128, 0.031432, 0.031896, 0.032318", \
            "0.036050, 0.034048, 0.033124, 0.032807, 0.032844, 0.033080, 0.033417" );
        }
      }
    }
  }
}
