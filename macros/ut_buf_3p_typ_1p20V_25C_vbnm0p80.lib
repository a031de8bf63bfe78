/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_3p_typ_1p20V_25C_vbnm0p80) {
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
  nom_voltage : 1.20;
  nom_temperature : 25;
  operating_conditions (tt_op) {
    process : 1;
    voltage : 1.20;
    temperature : 25;
  }
  default_operating_conditions : tt_op;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  voltage_map (VBN, -0.8);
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
    cell_leakage_power : 4382.0905;
    leakage_power () { when : "!A"; value : 2459.0520; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6285.4200; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004884;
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
            "0.3540, 0.3844, 0.4219, 0.4835, 0.5402, 0.6509, 0.8156", \
            "0.3877, 0.4181, 0.4556, 0.5172, 0.5740, 0.6847, 0.8493", \
            "0.4210, 0.4514, 0.4889, 0.5505, 0.6073, 0.7179, 0.8826", \
            "0.4863, 0.5167, 0.5542, 0.6158, 0.6726, 0.7833, 0.9479", \
            "0.5970, 0.6276, 0.6651, 0.7267, 0.7835, 0.8942, 1.0588", \
            "0.7493, 0.7813, 0.8199, 0.8822, 0.9390, 1.0495, 1.2140", \
            "0.9330, 0.9677, 1.0091, 1.0731, 1.1303, 1.2408, 1.4048" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.3510, 0.3822, 0.4217, 0.4872, 0.5468, 0.6610, 0.8290", \
            "0.3895, 0.4207, 0.4603, 0.5258, 0.5854, 0.6996, 0.8675", \
            "0.4279, 0.4591, 0.4986, 0.5641, 0.6237, 0.7379, 0.9059", \
            "0.5050, 0.5361, 0.5757, 0.6412, 0.7008, 0.8150, 0.9830", \
            "0.6470, 0.6782, 0.7177, 0.7832, 0.8428, 0.9570, 1.1250", \
            "0.8742, 0.9058, 0.9458, 1.0115, 1.0712, 1.1854, 1.3533", \
            "1.2154, 1.2492, 1.2909, 1.3577, 1.4177, 1.5317, 1.6994" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0746, 0.0957, 0.1296, 0.2006, 0.2757, 0.4313, 0.6694", \
            "0.0745, 0.0957, 0.1295, 0.2006, 0.2756, 0.4313, 0.6694", \
            "0.0746, 0.0957, 0.1296, 0.2006, 0.2756, 0.4313, 0.6694", \
            "0.0746, 0.0957, 0.1295, 0.2006, 0.2757, 0.4312, 0.6694", \
            "0.0755, 0.0965, 0.1301, 0.2008, 0.2758, 0.4313, 0.6694", \
            "0.0825, 0.1024, 0.1347, 0.2036, 0.2775, 0.4319, 0.6697", \
            "0.0936, 0.1131, 0.1470, 0.2121, 0.2823, 0.4344, 0.6706" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0765, 0.0996, 0.1355, 0.2065, 0.2786, 0.4257, 0.6500", \
            "0.0766, 0.0998, 0.1356, 0.2065, 0.2785, 0.4257, 0.6500", \
            "0.0766, 0.0997, 0.1356, 0.2065, 0.2785, 0.4257, 0.6500", \
            "0.0767, 0.0998, 0.1356, 0.2065, 0.2785, 0.4257, 0.6500", \
            "0.0770, 0.1000, 0.1357, 0.2066, 0.2786, 0.4257, 0.6500", \
            "0.0806, 0.1030, 0.1384, 0.2082, 0.2796, 0.4262, 0.6502", \
            "0.0930, 0.1126, 0.1478, 0.2151, 0.2831, 0.4284, 0.6511" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.403860, 0.408996, 0.416208, 0.425004, 0.429852, 0.434652, 0.437640", \
            "0.403507, 0.408624, 0.416076, 0.424764, 0.429408, 0.434244, 0.437400", \
            "0.403048, 0.408120, 0.415584, 0.424260, 0.428904, 0.433740, 0.436920", \
            "0.402290, 0.407292, 0.414660, 0.423216, 0.428076, 0.432852, 0.436080", \
            "0.402022, 0.406512, 0.413196, 0.421560, 0.426252, 0.431472, 0.435120", \
            "0.407147, 0.408036, 0.413988, 0.423588, 0.427764, 0.433404, 0.437760", \
            "0.410885, 0.417084, 0.418140, 0.431124, 0.435384, 0.444780, 0.450120" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.364470, 0.371513, 0.381914, 0.393778, 0.399875, 0.405926, 0.409892", \
            "0.364051, 0.371083, 0.381472, 0.393332, 0.399430, 0.405485, 0.409453", \
            "0.363647, 0.370655, 0.381030, 0.392885, 0.398987, 0.405050, 0.409026", \
            "0.363044, 0.369977, 0.380268, 0.392074, 0.398192, 0.404303, 0.408324", \
            "0.362686, 0.368827, 0.378360, 0.389897, 0.396175, 0.402674, 0.407078", \
            "0.365148, 0.368549, 0.376430, 0.386958, 0.393379, 0.400531, 0.405676", \
            "0.371368, 0.371590, 0.376993, 0.386027, 0.391940, 0.399587, 0.405552" );
        }
      }
    }
  }
}
