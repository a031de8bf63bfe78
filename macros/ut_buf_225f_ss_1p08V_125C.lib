/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 6.727), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_ss_1p08V_125C) {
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
  default_max_transition : 0.3294;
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
  lu_table_template (ut_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.112500, 0.225000, 0.450000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.112500, 0.225000, 0.450000");
  }
  cell (ut_buf_225f) {
    area : 54.9120;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 2611.2834;
    leakage_power () { when : "!A"; value : 3641.1984; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1581.3684; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005443;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.450000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ut_delay_3x3) {
          values ( \
            "0.2883, 0.3622, 0.5031", \
            "0.3245, 0.3985, 0.5394", \
            "0.4331, 0.5070, 0.6479" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3241, 0.3943, 0.5192", \
            "0.3592, 0.4295, 0.5544", \
            "0.4648, 0.5350, 0.6601" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1464, 0.2391, 0.4334", \
            "0.1464, 0.2391, 0.4334", \
            "0.1467, 0.2391, 0.4335" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1459, 0.2191, 0.3697", \
            "0.1459, 0.2191, 0.3697", \
            "0.1462, 0.2192, 0.3698" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.030801, 0.031515, 0.031954", \
            "0.030592, 0.031310, 0.031842", \
            "0.029999, 0.030639, 0.031290" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.036238, 0.037051, 0.037693", \
            "0.036062, 0.036844, 0.037478", \
            "0.035503, 0.036236, 0.036939" );
        }
      }
    }
  }
}
