/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 6.727), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_tt_1p20V_25C) {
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
    cell_leakage_power : 468.0348;
    leakage_power () { when : "!A"; value : 597.3672; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 338.7024; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005635;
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
            "0.1833, 0.2311, 0.3218", \
            "0.2187, 0.2664, 0.3571", \
            "0.3217, 0.3693, 0.4599" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2113, 0.2553, 0.3322", \
            "0.2449, 0.2888, 0.3658", \
            "0.3440, 0.3880, 0.4651" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0950, 0.1554, 0.2819", \
            "0.0950, 0.1554, 0.2819", \
            "0.0969, 0.1561, 0.2821" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.0935, 0.1382, 0.2297", \
            "0.0935, 0.1382, 0.2297", \
            "0.0946, 0.1387, 0.2299" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.038942, 0.039889, 0.040639", \
            "0.038534, 0.039446, 0.040250", \
            "0.037831, 0.038486, 0.039310" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.045789, 0.046822, 0.047606", \
            "0.045421, 0.046404, 0.047220", \
            "0.044828, 0.045624, 0.046540" );
        }
      }
    }
  }
}
