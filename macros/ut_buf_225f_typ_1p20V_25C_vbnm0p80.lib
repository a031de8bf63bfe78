/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_225f_typ_1p20V_25C_vbnm0p80) {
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
    cell_leakage_power : 428.0120;
    leakage_power () { when : "!A"; value : 598.4160; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 238.3596; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004879;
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
            "0.1427, 0.1640, 0.1916, 0.2393, 0.2847, 0.3741, 0.5075", \
            "0.1812, 0.2024, 0.2300, 0.2778, 0.3232, 0.4126, 0.5460", \
            "0.2197, 0.2408, 0.2684, 0.3162, 0.3615, 0.4510, 0.5844", \
            "0.2961, 0.3174, 0.3450, 0.3927, 0.4380, 0.5275, 0.6609", \
            "0.4245, 0.4499, 0.4803, 0.5290, 0.5740, 0.6627, 0.7957", \
            "0.6136, 0.6466, 0.6845, 0.7393, 0.7859, 0.8742, 1.0060", \
            "0.8902, 0.9325, 0.9819, 1.0507, 1.1035, 1.1948, 1.3252" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.1587, 0.1818, 0.2120, 0.2634, 0.3109, 0.4029, 0.5388", \
            "0.1923, 0.2154, 0.2456, 0.2970, 0.3445, 0.4365, 0.5725", \
            "0.2256, 0.2486, 0.2788, 0.3302, 0.3778, 0.4698, 0.6058", \
            "0.2898, 0.3128, 0.3430, 0.3944, 0.4420, 0.5341, 0.6702", \
            "0.3865, 0.4126, 0.4450, 0.4978, 0.5456, 0.6373, 0.7729", \
            "0.5081, 0.5397, 0.5771, 0.6340, 0.6833, 0.7758, 0.9111", \
            "0.6409, 0.6802, 0.7266, 0.7924, 0.8456, 0.9404, 1.0754" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0518, 0.0684, 0.0966, 0.1560, 0.2181, 0.3452, 0.5381", \
            "0.0516, 0.0685, 0.0966, 0.1560, 0.2180, 0.3452, 0.5381", \
            "0.0520, 0.0687, 0.0966, 0.1561, 0.2181, 0.3452, 0.5381", \
            "0.0547, 0.0703, 0.0976, 0.1564, 0.2183, 0.3453, 0.5381", \
            "0.0747, 0.0880, 0.1105, 0.1631, 0.2219, 0.3464, 0.5383", \
            "0.1098, 0.1238, 0.1448, 0.1885, 0.2402, 0.3561, 0.5423", \
            "0.1662, 0.1827, 0.2057, 0.2435, 0.2847, 0.3858, 0.5588" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0564, 0.0747, 0.1037, 0.1615, 0.2203, 0.3402, 0.5222", \
            "0.0566, 0.0748, 0.1037, 0.1616, 0.2204, 0.3402, 0.5222", \
            "0.0567, 0.0748, 0.1038, 0.1616, 0.2204, 0.3402, 0.5222", \
            "0.0595, 0.0766, 0.1049, 0.1620, 0.2206, 0.3402, 0.5222", \
            "0.0775, 0.0927, 0.1176, 0.1702, 0.2259, 0.3426, 0.5229", \
            "0.1098, 0.1239, 0.1461, 0.1927, 0.2442, 0.3551, 0.5302", \
            "0.1627, 0.1782, 0.1979, 0.2384, 0.2818, 0.3826, 0.5485" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.033288, 0.034150, 0.035050, 0.035869, 0.036232, 0.036558, 0.036756", \
            "0.032950, 0.033738, 0.034562, 0.035392, 0.035791, 0.036169, 0.036396", \
            "0.032725, 0.033406, 0.034146, 0.034963, 0.035402, 0.035855, 0.036156", \
            "0.032522, 0.032948, 0.033534, 0.034292, 0.034757, 0.035293, 0.035688", \
            "0.033197, 0.033239, 0.033497, 0.034060, 0.034484, 0.035038, 0.035508", \
            "0.035469, 0.034694, 0.034484, 0.034718, 0.035017, 0.035431, 0.035880", \
            "0.041858, 0.038961, 0.037702, 0.037525, 0.037552, 0.037774, 0.038136" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.036867, 0.037850, 0.039017, 0.040103, 0.040681, 0.041116, 0.041352", \
            "0.036561, 0.037533, 0.038615, 0.039721, 0.040239, 0.040745, 0.041080", \
            "0.036330, 0.037140, 0.038115, 0.039209, 0.039792, 0.040387, 0.040793", \
            "0.036222, 0.036741, 0.037517, 0.038547, 0.039175, 0.039881, 0.040404", \
            "0.036899, 0.036898, 0.037322, 0.038127, 0.038714, 0.039471, 0.040094", \
            "0.039257, 0.038315, 0.038187, 0.038535, 0.038942, 0.039607, 0.040250", \
            "0.045252, 0.042420, 0.041247, 0.040849, 0.040912, 0.041246, 0.041747" );
        }
      }
    }
  }
}
