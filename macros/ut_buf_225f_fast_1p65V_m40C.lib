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
    cell_leakage_power : 3405.9143;
    leakage_power () { when : "!A"; value : 5299.0740; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1512.7546; related_pg_pin : VDD; }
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
            "0.0616, 0.0711, 0.0843, 0.1072, 0.1288, 0.1711, 0.2342", \
            "0.0895, 0.0989, 0.1119, 0.1346, 0.1562, 0.1985, 0.2615", \
            "0.1111, 0.1210, 0.1345, 0.1573, 0.1787, 0.2209, 0.2838", \
            "0.1413, 0.1520, 0.1665, 0.1903, 0.2118, 0.2537, 0.3164", \
            "0.1826, 0.1944, 0.2105, 0.2363, 0.2586, 0.3006, 0.3628", \
            "0.2372, 0.2501, 0.2685, 0.2979, 0.3226, 0.3664, 0.4291", \
            "0.3072, 0.3217, 0.3424, 0.3766, 0.4055, 0.4547, 0.5204" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0694, 0.0788, 0.0916, 0.1129, 0.1322, 0.1690, 0.2229", \
            "0.0972, 0.1065, 0.1191, 0.1404, 0.1597, 0.1965, 0.2504", \
            "0.1203, 0.1298, 0.1427, 0.1641, 0.1834, 0.2201, 0.2740", \
            "0.1522, 0.1624, 0.1761, 0.1987, 0.2184, 0.2553, 0.3091", \
            "0.1959, 0.2070, 0.2221, 0.2464, 0.2671, 0.3046, 0.3583", \
            "0.2549, 0.2672, 0.2842, 0.3112, 0.3341, 0.3740, 0.4288", \
            "0.3328, 0.3464, 0.3657, 0.3975, 0.4233, 0.4686, 0.5277" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0236, 0.0327, 0.0466, 0.0758, 0.1061, 0.1683, 0.2628", \
            "0.0246, 0.0328, 0.0469, 0.0760, 0.1062, 0.1683, 0.2628", \
            "0.0291, 0.0373, 0.0500, 0.0774, 0.1070, 0.1686, 0.2629", \
            "0.0361, 0.0442, 0.0566, 0.0826, 0.1104, 0.1703, 0.2635", \
            "0.0481, 0.0554, 0.0681, 0.0922, 0.1182, 0.1748, 0.2658", \
            "0.0683, 0.0753, 0.0876, 0.1119, 0.1360, 0.1883, 0.2742", \
            "0.0995, 0.1060, 0.1203, 0.1458, 0.1676, 0.2170, 0.2975" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0255, 0.0327, 0.0445, 0.0674, 0.0907, 0.1392, 0.2132", \
            "0.0254, 0.0330, 0.0449, 0.0675, 0.0910, 0.1392, 0.2133", \
            "0.0304, 0.0366, 0.0477, 0.0692, 0.0921, 0.1397, 0.2135", \
            "0.0378, 0.0444, 0.0548, 0.0753, 0.0968, 0.1426, 0.2149", \
            "0.0501, 0.0561, 0.0660, 0.0857, 0.1057, 0.1489, 0.2188", \
            "0.0692, 0.0758, 0.0858, 0.1052, 0.1238, 0.1636, 0.2293", \
            "0.1010, 0.1084, 0.1184, 0.1371, 0.1570, 0.1942, 0.2554" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.073153, 0.069781, 0.070717, 0.072697, 0.073382, 0.073734, 0.074250", \
            "0.076829, 0.072246, 0.071772, 0.072453, 0.072813, 0.073460, 0.074019", \
            "0.086254, 0.080864, 0.076788, 0.075780, 0.075572, 0.075672, 0.075950", \
            "0.106054, 0.095618, 0.089095, 0.085041, 0.083351, 0.082345, 0.081988", \
            "0.146008, 0.128206, 0.115817, 0.106907, 0.103125, 0.099719, 0.097746", \
            "0.221181, 0.196404, 0.174334, 0.157110, 0.149322, 0.141413, 0.136158", \
            "0.358835, 0.328796, 0.296282, 0.263710, 0.246871, 0.232213, 0.221116" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.089014, 0.083460, 0.081905, 0.081936, 0.082229, 0.082742, 0.082899", \
            "0.091280, 0.085040, 0.082666, 0.082304, 0.082544, 0.082991, 0.083446", \
            "0.101934, 0.092905, 0.088134, 0.086090, 0.085738, 0.085786, 0.086039", \
            "0.123520, 0.109913, 0.100648, 0.095542, 0.093981, 0.092981, 0.092681", \
            "0.163635, 0.144719, 0.128633, 0.117569, 0.113620, 0.110437, 0.108769", \
            "0.237494, 0.213324, 0.188395, 0.166472, 0.157730, 0.150052, 0.145248", \
            "0.372395, 0.344005, 0.309890, 0.271620, 0.253209, 0.236259, 0.225167" );
        }
      }
    }
  }
}
