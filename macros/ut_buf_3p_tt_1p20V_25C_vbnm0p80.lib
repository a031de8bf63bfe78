/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.735) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_3p_tt_1p20V_25C_vbnm0p80) {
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
  voltage_map (VBN, -0.8);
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
    cell_leakage_power : 4433.4595;
    leakage_power () { when : "!A"; value : 2538.3240; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6308.8800; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004799;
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
            "0.4254, 0.4872, 0.6009", \
            "0.4591, 0.5209, 0.6347", \
            "0.5584, 0.6202, 0.7339" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.4208, 0.4859, 0.6035", \
            "0.4594, 0.5246, 0.6422", \
            "0.5752, 0.6403, 0.7579" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1283, 0.2025, 0.3614", \
            "0.1282, 0.2025, 0.3614", \
            "0.1281, 0.2024, 0.3614" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1320, 0.2048, 0.3545", \
            "0.1319, 0.2048, 0.3545", \
            "0.1320, 0.2048, 0.3545" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.417348, 0.425400, 0.432036", \
            "0.417096, 0.425064, 0.431676", \
            "0.415980, 0.423720, 0.430332" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.385732, 0.396618, 0.405178", \
            "0.385327, 0.396214, 0.404776", \
            "0.384144, 0.394999, 0.403610" );
        }
      }
    }
  }
}
