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
    cell_leakage_power : 468.0522;
    leakage_power () { when : "!A"; value : 597.3840; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 338.7204; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005574;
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
            "0.1830, 0.2307, 0.3214", \
            "0.2183, 0.2661, 0.3568", \
            "0.3213, 0.3689, 0.4595" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2110, 0.2549, 0.3318", \
            "0.2445, 0.2884, 0.3653", \
            "0.3436, 0.3876, 0.4646" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0949, 0.1553, 0.2818", \
            "0.0949, 0.1553, 0.2818", \
            "0.0968, 0.1560, 0.2820" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.0934, 0.1381, 0.2296", \
            "0.0934, 0.1381, 0.2296", \
            "0.0945, 0.1387, 0.2298" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.038806, 0.039752, 0.040501", \
            "0.038395, 0.039308, 0.040111", \
            "0.037690, 0.038347, 0.039170" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.045659, 0.046692, 0.047476", \
            "0.045290, 0.046273, 0.047089", \
            "0.044696, 0.045492, 0.046409" );
        }
      }
    }
  }
}
