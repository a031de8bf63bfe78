/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_typ_1p20V_25C) {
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
    cell_leakage_power : 5109.6720;
    leakage_power () { when : "!A"; value : 3781.3680; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6437.9760; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004923;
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
            "0.3206, 0.3486, 0.3846, 0.4466, 0.5052, 0.6204, 0.7923", \
            "0.3541, 0.3821, 0.4181, 0.4801, 0.5386, 0.6539, 0.8258", \
            "0.3875, 0.4155, 0.4515, 0.5135, 0.5720, 0.6873, 0.8592", \
            "0.4531, 0.4811, 0.5172, 0.5791, 0.6377, 0.7529, 0.9248", \
            "0.5647, 0.5930, 0.6291, 0.6910, 0.7496, 0.8648, 1.0367", \
            "0.7222, 0.7517, 0.7889, 0.8512, 0.9096, 1.0248, 1.1965", \
            "0.9293, 0.9616, 1.0012, 1.0650, 1.1235, 1.2382, 1.4096" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.3049, 0.3325, 0.3672, 0.4236, 0.4743, 0.5707, 0.7116", \
            "0.3402, 0.3678, 0.4025, 0.4589, 0.5096, 0.6059, 0.7469", \
            "0.3753, 0.4028, 0.4375, 0.4939, 0.5447, 0.6410, 0.7820", \
            "0.4428, 0.4703, 0.5050, 0.5615, 0.6122, 0.7085, 0.8495", \
            "0.5539, 0.5815, 0.6162, 0.6727, 0.7234, 0.8198, 0.9608", \
            "0.7150, 0.7432, 0.7784, 0.8352, 0.8861, 0.9825, 1.1235", \
            "0.9387, 0.9684, 1.0053, 1.0634, 1.1146, 1.2111, 1.3518" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0661, 0.0876, 0.1237, 0.2000, 0.2799, 0.4440, 0.6932", \
            "0.0661, 0.0876, 0.1237, 0.2000, 0.2799, 0.4440, 0.6932", \
            "0.0659, 0.0876, 0.1237, 0.2000, 0.2799, 0.4440, 0.6932", \
            "0.0660, 0.0879, 0.1238, 0.2000, 0.2800, 0.4440, 0.6932", \
            "0.0675, 0.0888, 0.1245, 0.2004, 0.2801, 0.4440, 0.6932", \
            "0.0746, 0.0950, 0.1293, 0.2028, 0.2813, 0.4446, 0.6934", \
            "0.0843, 0.1063, 0.1402, 0.2092, 0.2857, 0.4464, 0.6938" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0729, 0.0927, 0.1228, 0.1822, 0.2425, 0.3657, 0.5537", \
            "0.0729, 0.0927, 0.1228, 0.1822, 0.2425, 0.3657, 0.5537", \
            "0.0730, 0.0927, 0.1228, 0.1822, 0.2425, 0.3657, 0.5537", \
            "0.0731, 0.0928, 0.1229, 0.1822, 0.2425, 0.3657, 0.5537", \
            "0.0739, 0.0933, 0.1233, 0.1825, 0.2427, 0.3658, 0.5538", \
            "0.0783, 0.0971, 0.1268, 0.1845, 0.2442, 0.3667, 0.5541", \
            "0.0870, 0.1073, 0.1347, 0.1920, 0.2493, 0.3693, 0.5552" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.410933, 0.412092, 0.418248, 0.427404, 0.432720, 0.438456, 0.442320", \
            "0.410515, 0.411660, 0.418020, 0.426972, 0.432264, 0.438012, 0.441840", \
            "0.410298, 0.411276, 0.417600, 0.426540, 0.431796, 0.437580, 0.441480", \
            "0.409967, 0.410844, 0.417048, 0.425664, 0.431100, 0.436776, 0.440880", \
            "0.411958, 0.411216, 0.416256, 0.424500, 0.429828, 0.435960, 0.440280", \
            "0.420703, 0.418764, 0.421572, 0.429120, 0.433752, 0.439896, 0.444600", \
            "0.439818, 0.438216, 0.436536, 0.443748, 0.447408, 0.451872, 0.462240" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.384445, 0.385361, 0.393038, 0.403044, 0.408312, 0.413568, 0.417020", \
            "0.383962, 0.384872, 0.392540, 0.402546, 0.407818, 0.413080, 0.416537", \
            "0.383473, 0.384373, 0.392026, 0.402029, 0.407310, 0.412588, 0.416056", \
            "0.383149, 0.383801, 0.391184, 0.401078, 0.406405, 0.411797, 0.415372", \
            "0.384440, 0.383731, 0.390030, 0.399540, 0.405030, 0.410833, 0.414814", \
            "0.391201, 0.387424, 0.391487, 0.399502, 0.404815, 0.410983, 0.415487", \
            "0.407371, 0.397933, 0.398174, 0.403987, 0.408607, 0.414704, 0.419770" );
        }
      }
    }
  }
}
