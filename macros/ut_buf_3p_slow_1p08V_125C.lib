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
      capacitance : 0.004730;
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
            "0.4927, 0.5358, 0.5906, 0.6853, 0.7752, 0.9525, 1.2175", \
            "0.5280, 0.5710, 0.6258, 0.7203, 0.8102, 0.9876, 1.2526", \
            "0.5629, 0.6059, 0.6607, 0.7552, 0.8451, 1.0225, 1.2874", \
            "0.6334, 0.6764, 0.7312, 0.8257, 0.9156, 1.0930, 1.3580", \
            "0.7688, 0.8118, 0.8667, 0.9612, 1.0510, 1.2284, 1.4934", \
            "0.9882, 1.0320, 1.0873, 1.1819, 1.2716, 1.4489, 1.7139", \
            "1.2930, 1.3400, 1.3977, 1.4933, 1.5830, 1.7598, 2.0243" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.4720, 0.5148, 0.5689, 0.6581, 0.7393, 0.8951, 1.1245", \
            "0.5081, 0.5509, 0.6050, 0.6942, 0.7754, 0.9312, 1.1606", \
            "0.5440, 0.5867, 0.6408, 0.7300, 0.8112, 0.9671, 1.1965", \
            "0.6165, 0.6593, 0.7134, 0.8026, 0.8838, 1.0396, 1.2690", \
            "0.7538, 0.7965, 0.8506, 0.9398, 1.0210, 1.1769, 1.4063", \
            "0.9732, 1.0163, 1.0706, 1.1599, 1.2412, 1.3970, 1.6265", \
            "1.2895, 1.3342, 1.3899, 1.4801, 1.5616, 1.7174, 1.9466" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.1019, 0.1340, 0.1878, 0.3033, 0.4248, 0.6742, 1.0526", \
            "0.1019, 0.1340, 0.1878, 0.3033, 0.4248, 0.6742, 1.0526", \
            "0.1019, 0.1340, 0.1878, 0.3033, 0.4248, 0.6742, 1.0526", \
            "0.1020, 0.1340, 0.1878, 0.3034, 0.4248, 0.6742, 1.0526", \
            "0.1022, 0.1342, 0.1879, 0.3034, 0.4248, 0.6742, 1.0526", \
            "0.1072, 0.1383, 0.1907, 0.3047, 0.4255, 0.6744, 1.0527", \
            "0.1210, 0.1513, 0.2021, 0.3105, 0.4287, 0.6756, 1.0531" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.1118, 0.1423, 0.1900, 0.2853, 0.3828, 0.5823, 0.8859", \
            "0.1118, 0.1423, 0.1900, 0.2853, 0.3828, 0.5823, 0.8859", \
            "0.1118, 0.1423, 0.1900, 0.2853, 0.3828, 0.5823, 0.8859", \
            "0.1117, 0.1422, 0.1899, 0.2853, 0.3829, 0.5823, 0.8859", \
            "0.1119, 0.1424, 0.1900, 0.2854, 0.3829, 0.5823, 0.8859", \
            "0.1150, 0.1449, 0.1919, 0.2865, 0.3835, 0.5826, 0.8861", \
            "0.1253, 0.1550, 0.1999, 0.2922, 0.3872, 0.5842, 0.8868" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.317772, 0.320825, 0.326646, 0.333850, 0.336906, 0.336690, 0.329292", \
            "0.317788, 0.320760, 0.326592, 0.334001, 0.337705, 0.339282, 0.334260", \
            "0.317672, 0.320630, 0.326419, 0.333860, 0.337835, 0.340535, 0.337608", \
            "0.317318, 0.320242, 0.326020, 0.333418, 0.337554, 0.341366, 0.341172", \
            "0.317099, 0.319820, 0.325447, 0.332575, 0.336679, 0.341075, 0.343440", \
            "0.319857, 0.320004, 0.325231, 0.332154, 0.336193, 0.341064, 0.344304", \
            "0.328163, 0.324724, 0.330156, 0.336798, 0.341518, 0.345654, 0.350136" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.297467, 0.301049, 0.308025, 0.316142, 0.320280, 0.324359, 0.327024", \
            "0.297389, 0.300870, 0.307800, 0.315909, 0.320048, 0.324127, 0.326795", \
            "0.297146, 0.300607, 0.307524, 0.315627, 0.319769, 0.323853, 0.326524", \
            "0.296690, 0.300138, 0.307021, 0.315112, 0.319262, 0.323365, 0.326052", \
            "0.296425, 0.299539, 0.306090, 0.314067, 0.318293, 0.322563, 0.325406", \
            "0.297882, 0.299478, 0.304903, 0.312438, 0.316817, 0.321503, 0.324770", \
            "0.304195, 0.302790, 0.306090, 0.312323, 0.316430, 0.321360, 0.325112" );
        }
      }
    }
  }
}
