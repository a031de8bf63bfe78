/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.735), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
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
    area : 188.6976;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 26739.5040;
    leakage_power () { when : "!A"; value : 15095.5920; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 38383.4160; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004645;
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
            "0.5909, 0.6831, 0.8578", \
            "0.6263, 0.7183, 0.8930", \
            "0.7319, 0.8239, 0.9986" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.5585, 0.6440, 0.7974", \
            "0.5947, 0.6802, 0.8337", \
            "0.7034, 0.7888, 0.9423" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1815, 0.2967, 0.5412", \
            "0.1816, 0.2967, 0.5412", \
            "0.1816, 0.2967, 0.5412" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1736, 0.2655, 0.4561", \
            "0.1736, 0.2655, 0.4561", \
            "0.1736, 0.2655, 0.4561" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.327575, 0.333860, 0.335858", \
            "0.327402, 0.334022, 0.337835", \
            "0.326732, 0.333450, 0.339012" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.310726, 0.318274, 0.324184", \
            "0.310516, 0.318063, 0.323974", \
            "0.309766, 0.317298, 0.323230" );
        }
      }
    }
  }
}
