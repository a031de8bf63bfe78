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
    cell_leakage_power : 24325.8660;
    leakage_power () { when : "!A"; value : 13367.0520; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 35284.6800; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005631;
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
            "0.6342, 0.7323, 0.9182", \
            "0.6695, 0.7676, 0.9534", \
            "0.7750, 0.8732, 1.0590" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.6090, 0.7015, 0.8665", \
            "0.6452, 0.7377, 0.9028", \
            "0.7537, 0.8462, 1.0113" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1942, 0.3136, 0.5686", \
            "0.1942, 0.3136, 0.5686", \
            "0.1942, 0.3137, 0.5686" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1917, 0.2882, 0.4884", \
            "0.1917, 0.2882, 0.4884", \
            "0.1917, 0.2882, 0.4884" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.347782, 0.354240, 0.357674", \
            "0.347609, 0.354370, 0.359251", \
            "0.346972, 0.353840, 0.360061" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.336564, 0.344145, 0.350428", \
            "0.336377, 0.343941, 0.350222", \
            "0.335653, 0.343198, 0.349492" );
        }
      }
    }
  }
}
