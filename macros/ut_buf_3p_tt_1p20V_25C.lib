/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.735), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_tt_1p20V_25C) {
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
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  cell (ut_buf_3p) {
    area : 188.6976;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 5169.7560;
    leakage_power () { when : "!A"; value : 3860.8920; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6478.6200; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004837;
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
            "0.3848, 0.4448, 0.5579", \
            "0.4184, 0.4784, 0.5915", \
            "0.5182, 0.5782, 0.6912" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3591, 0.4129, 0.5074", \
            "0.3945, 0.4483, 0.5428", \
            "0.4983, 0.5521, 0.6466" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1197, 0.1958, 0.3571", \
            "0.1197, 0.1958, 0.3571", \
            "0.1198, 0.1959, 0.3571" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1117, 0.1684, 0.2853", \
            "0.1117, 0.1684, 0.2853", \
            "0.1117, 0.1684, 0.2853" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.419172, 0.427248, 0.434388", \
            "0.419136, 0.426840, 0.433992", \
            "0.418188, 0.425784, 0.433080" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.396158, 0.405298, 0.412591", \
            "0.395696, 0.404837, 0.412134", \
            "0.394429, 0.403508, 0.410926" );
        }
      }
    }
  }
}
