/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.450), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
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
    area : 287.0400;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 4826.4840;
    leakage_power () { when : "!A"; value : 3595.3560; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6057.6120; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005823;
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
            "0.4056, 0.4682, 0.5865", \
            "0.4392, 0.5019, 0.6201", \
            "0.5389, 0.6016, 0.7198" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3853, 0.4422, 0.5417", \
            "0.4207, 0.4776, 0.5771", \
            "0.5243, 0.5812, 0.6808" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1250, 0.2020, 0.3663", \
            "0.1250, 0.2020, 0.3663", \
            "0.1249, 0.2021, 0.3663" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1187, 0.1763, 0.2951", \
            "0.1187, 0.1763, 0.2951", \
            "0.1187, 0.1763, 0.2951" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.442968, 0.451320, 0.459264", \
            "0.442560, 0.450900, 0.458796", \
            "0.441600, 0.449544, 0.457968" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.427164, 0.436488, 0.444487", \
            "0.426704, 0.436025, 0.444026", \
            "0.425422, 0.434648, 0.442728" );
        }
      }
    }
  }
}
