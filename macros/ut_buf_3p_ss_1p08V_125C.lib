/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.450), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_ss_1p08V_125C) {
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
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  cell (ut_buf_3p) {
    area : 287.0400;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 24325.7040;
    leakage_power () { when : "!A"; value : 13366.9440; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 35284.4640; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005626;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 6.000000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_3x3) {
          values ( \
            "0.6341, 0.7322, 0.9181", \
            "0.6693, 0.7675, 0.9533", \
            "0.7749, 0.8730, 1.0588" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.6088, 0.7013, 0.8664", \
            "0.6451, 0.7376, 0.9026", \
            "0.7536, 0.8461, 1.0111" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1942, 0.3136, 0.5686", \
            "0.1942, 0.3136, 0.5686", \
            "0.1942, 0.3136, 0.5686" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1917, 0.2881, 0.4884", \
            "0.1917, 0.2881, 0.4884", \
            "0.1917, 0.2882, 0.4884" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.347501, 0.353959, 0.357394", \
            "0.347328, 0.354089, 0.358970", \
            "0.346680, 0.353560, 0.359780" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.336438, 0.344022, 0.350303", \
            "0.336252, 0.343817, 0.350098", \
            "0.335529, 0.343075, 0.349368" );
        }
      }
    }
  }
}
