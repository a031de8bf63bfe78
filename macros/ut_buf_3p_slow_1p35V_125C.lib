/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner ss135 (mos_ss, 1.35 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_slow_1p35V_125C) {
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
    cell_leakage_power : 41486.1075;
    leakage_power () { when : "!A"; value : 22348.9800; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 60623.2350; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004816;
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
            "0.3226, 0.3507, 0.3872, 0.4499, 0.5093, 0.6264, 0.8012", \
            "0.3534, 0.3815, 0.4180, 0.4807, 0.5401, 0.6571, 0.8319", \
            "0.3843, 0.4124, 0.4489, 0.5116, 0.5710, 0.6880, 0.8628", \
            "0.4440, 0.4721, 0.5087, 0.5714, 0.6308, 0.7478, 0.9226", \
            "0.5419, 0.5702, 0.6069, 0.6696, 0.7289, 0.8460, 1.0207", \
            "0.6770, 0.7062, 0.7439, 0.8070, 0.8663, 0.9831, 1.1577", \
            "0.8572, 0.8886, 0.9286, 0.9931, 1.0525, 1.1690, 1.3431" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.3075, 0.3357, 0.3725, 0.4329, 0.4873, 0.5910, 0.7430", \
            "0.3383, 0.3666, 0.4033, 0.4637, 0.5182, 0.6218, 0.7739", \
            "0.3693, 0.3976, 0.4343, 0.4947, 0.5491, 0.6528, 0.8048", \
            "0.4284, 0.4566, 0.4933, 0.5537, 0.6082, 0.7118, 0.8639", \
            "0.5216, 0.5499, 0.5867, 0.6471, 0.7015, 0.8052, 0.9572", \
            "0.6509, 0.6797, 0.7169, 0.7777, 0.8323, 0.9359, 1.0879", \
            "0.8251, 0.8557, 0.8941, 0.9561, 1.0110, 1.1146, 1.2664" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0678, 0.0903, 0.1267, 0.2046, 0.2866, 0.4557, 0.7127", \
            "0.0679, 0.0903, 0.1268, 0.2046, 0.2867, 0.4556, 0.7127", \
            "0.0679, 0.0904, 0.1267, 0.2046, 0.2867, 0.4557, 0.7127", \
            "0.0678, 0.0903, 0.1268, 0.2047, 0.2867, 0.4557, 0.7127", \
            "0.0698, 0.0919, 0.1280, 0.2052, 0.2869, 0.4557, 0.7127", \
            "0.0760, 0.0981, 0.1329, 0.2076, 0.2886, 0.4564, 0.7128", \
            "0.0858, 0.1096, 0.1440, 0.2159, 0.2920, 0.4583, 0.7134" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0703, 0.0909, 0.1223, 0.1840, 0.2470, 0.3764, 0.5751", \
            "0.0705, 0.0911, 0.1224, 0.1840, 0.2470, 0.3764, 0.5751", \
            "0.0705, 0.0909, 0.1224, 0.1840, 0.2469, 0.3764, 0.5751", \
            "0.0705, 0.0909, 0.1224, 0.1841, 0.2470, 0.3764, 0.5751", \
            "0.0716, 0.0920, 0.1231, 0.1845, 0.2472, 0.3765, 0.5752", \
            "0.0763, 0.0961, 0.1269, 0.1865, 0.2488, 0.3773, 0.5755", \
            "0.0867, 0.1066, 0.1353, 0.1935, 0.2537, 0.3792, 0.5767" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.541989, 0.528417, 0.527647, 0.533574, 0.538528, 0.544185, 0.548100", \
            "0.541516, 0.527796, 0.527269, 0.533371, 0.537988, 0.543780, 0.547830", \
            "0.541419, 0.527472, 0.526945, 0.533048, 0.537934, 0.543510, 0.547830", \
            "0.542276, 0.528134, 0.527364, 0.532953, 0.537772, 0.543780, 0.548235", \
            "0.551151, 0.534114, 0.531130, 0.534843, 0.539014, 0.544860, 0.549585", \
            "0.582170, 0.555187, 0.545859, 0.549072, 0.551880, 0.556605, 0.561195", \
            "0.625294, 0.588195, 0.583672, 0.580662, 0.581728, 0.589545, 0.592650" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.526847, 0.504040, 0.502397, 0.508421, 0.512685, 0.517375, 0.520660", \
            "0.526389, 0.503518, 0.501883, 0.507908, 0.512174, 0.516869, 0.520159", \
            "0.526117, 0.503186, 0.501509, 0.507523, 0.511799, 0.516510, 0.519816", \
            "0.526890, 0.503635, 0.501489, 0.507298, 0.511611, 0.516463, 0.519912", \
            "0.534095, 0.508175, 0.503924, 0.508587, 0.512802, 0.517886, 0.521671", \
            "0.556633, 0.524251, 0.515194, 0.516259, 0.519453, 0.524160, 0.528062", \
            "0.603928, 0.560872, 0.543722, 0.538614, 0.539112, 0.541849, 0.545126" );
        }
      }
    }
  }
}
